#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/logic}")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
cell_models=("$cells/verilog/sg13g2_stdcell.v" "$cells/verilog/sg13g2_udp.v")
liberty=$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
netlists=build/netlist
model_params=model/params/tt_3v3_27.txt
export TMPDIR=/tmp
mkdir -p "$work"
cd "$root"

for tool in iverilog vvp yosys; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$model_params" || { echo "missing model parameters $model_params" >&2; exit 1; }

# GATE NETLIST
# A plain Yosys mapping onto the kit's cells, so that the reset test also sees the cells' own
# models of the flops and the clock gate.
if ! yosys -q -l "$work/synth.log" -p "read_liberty -lib $liberty; \
    read_slang rtl/enarep_ctrl.sv --top enarep_ctrl; synth -flatten -top enarep_ctrl; \
    dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; \
    write_verilog -noattr $work/enarep_ctrl_netlist.v" > /dev/null 2>&1; then
  tail -n 20 "$work/synth.log" >&2
  echo "synthesis failed, log in $work/synth.log" >&2
  exit 1
fi

simulate() {
  local name=$1
  shift
  if ! iverilog -g2012 -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
    grep -v 'sorry: ifnone' "$work/$name.compile.log" | tail -n 20 >&2
    echo "$name does not compile, log in $work/$name.compile.log" >&2
    exit 1
  fi
  if ! vvp -n "$work/$name.vvp" "+enarep_params=$model_params" > "$work/$name.log" 2>&1; then
    tail -n 20 "$work/$name.log" >&2
    echo "$name failed, log in $work/$name.log" >&2
    exit 1
  fi
}

# BENCH AND RESET TESTS
simulate enarep_tb tb/enarep_tb.sv model/enarep.sv rtl/enarep_ctrl.sv "${cell_models[@]}"
simulate reset_rtl tb/reset_test.sv rtl/enarep_ctrl.sv "${cell_models[@]}"
simulate reset_netlist tb/reset_test.sv "$work/enarep_ctrl_netlist.v" "${cell_models[@]}"

python3 -m measure.logic_report "$work/enarep_tb.log" "$work/reset_rtl.log" "$work/reset_netlist.log"

# NORMAL-MODE NETLIST
# The proof reads the SPICE that the transistor benches simulate, not a fresh synthesis.
python3 -m measure.normal_mode "$netlists/enarep_ctrl.spice" "$netlists/enarep_ctrl_normal.spice" \
  --kit-spice "$cells/spice/sg13g2_stdcell.spice" --liberty "$liberty" --work "$work/normal_mode"
