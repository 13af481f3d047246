Divider that prints its output
r1 top out 1k
r2 out 0 1k
vtop top 0 {vdd}
.control
op
let half = v(out)
print half
echo "ratio = 0.5"
.endc
.end
