# Yosys: enarep_ctrl to the kit's standard cells at the typical 1.2 V corner, as JSON for gates_to_spice.py
yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set json $::env(CTRL_JSON)

read_liberty -lib $liberty
read_slang rtl/enarep_ctrl.sv
synth -top enarep_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Constants come from tie cells, as in the flow, and a port driven by another port gets a buffer.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
stat -liberty $liberty
write_json $json
