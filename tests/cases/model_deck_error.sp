Divider with a missing node value
r1 top out 1k
r2 out 0 1k
vtop top 0 {vdd}
.control
op
let half = v(nowhere)
print half
.endc
.end
