# Control logic

enarep_ctrl (`rtl/enarep_ctrl.sv`) is SystemVerilog on VDDL and sits between the pins and the PD
and TRIM level shifters. It adds the inputs CLK, RST_N, TM, CMP, TRIM_IN[3:0] and SLEEP, and the
outputs DONE and TRIM_OUT[3:0].

| pin | direction | function |
|---|---|---|
| CLK | input | tester clock, 50 MHz |
| RST_N | input | asynchronous reset, active low |
| TM | input | tester mode |
| CMP | input | 1 when \|VOD\| is above 350 mV, from the tester |
| TRIM_IN[3:0] | input | code stored by the host, used in normal mode |
| SLEEP | input | sleep request in normal mode |
| DONE | output | the search has ended and TRIM_OUT holds its code |
| TRIM_OUT[3:0] | output | the code that drives the DACs |

In normal mode (TM low) TRIM_OUT follows TRIM_IN and PD follows SLEEP through gates alone, and
DONE is low. In tester mode PD is held low and the logic runs the search of the datasheet's
production trim procedure. It starts from code 1000, and each step sets its trial bit, waits the
settle count, takes CMP through a two-flop synchroniser and clears the bit if CMP is 1. After the fourth
step TRIM_OUT holds the code and DONE rises. The tester reads TRIM_OUT after DONE, and the host
stores that code and drives it on TRIM_IN before TM falls, since normal mode uses TRIM_IN.

CLK reaches the flops through an AND with TM (sg13g2_and2_1, instance clock_stop) and then the
kit's clock gate sg13g2_lgcp_1. With TM low the AND holds the clock gate's input low, and no node
of the logic switches, so a host clock left running in sleep draws neither dynamic nor crowbar
current. The clock gate alone stopped the flops' clock but not its own clock inverters. The same
TM, with RST_N, clears every flop at once when either falls. Its release passes two flops of the
gated clock, so a search never starts on a reset that ends close to an edge.

TM is asynchronous to CLK. When it falls while CLK is high, the gated clock's high phase is cut
short while every flop is cleared. When it rises while CLK is high, the AND can pass a short first
pulse into the clock gate. Only the reset synchroniser can act on it, because every other flop is
still held in reset, and its second flop holds 0 with 0 on its input. The first flop may be set or
go metastable and has a whole period to settle, so such a search can start one edge early. The
flow cuts the clock-gating check that OpenSTA infers at the AND with a false path from TM.

| event | CLK rising edge | time at 50 MHz |
|---|---|---|
| search reset released | 2nd after TM rises, or RST_N rises with TM high, and 1st or 2nd when TM rises while CLK is high | |
| CMP taken into the first synchroniser flop (SETTLE_CYCLES) | 6th after the trial code | 120 ns after it |
| next trial code, or the last decision | 8th after the trial code | 160 ns after it |
| DONE rises | 34th after TM rises, or 33rd after a start one edge early | 650 to 680 ns after it |

The driver settles in about 60 ns, so a trial code drives the outputs for 120 ns, less the
level shifter's 5 ns, before CMP is taken, which leaves the tester's comparator about 55 ns
after the driver has settled. The settle count is six rather than eight because every clock
edge of the search costs the transistor-level trim bench about 1.6 CPU-s.
The first step has 10 to 40 ns more, since code 1000 is on TRIM_OUT from the moment TM rises.

| register | bits | reset | function |
|---|---|---|---|
| reset_sync | 2 | 00 | release of the search reset |
| cmp_sync | 2 | 00 | CMP synchroniser |
| code | 4 | 1000 | trial and final code |
| trial_bit | 2 | 3 | bit under trial |
| count | 3 | 0 | CLK periods in the step |
| finished | 1 | 0 | DONE in tester mode |

RST_N low, or TM falling in the middle of a search, abandons it. TRIM_OUT returns to 1000 in
reset and to TRIM_IN when TM falls, in both cases with no clock edge. A rising TM, or RST_N
rising with TM high, starts a new search.

## Testbench

`tb/enarep_tb.sv` holds the model `enarep`, which contains enarep_ctrl, with the tester around it.
CLK runs at 50 MHz, the inputs carry static data at 1.2 V common mode, and CMP is the tester's
comparator on |VOD| of output A against 350 mV. Before each search the testbench reads |VOD|
against code from the model in normal mode and runs its own MSB-first search on that table. The
search in tester mode must then step through the same trial codes at exactly the edges of the
timing table, raise DONE on the 34th edge and keep PD low. A search whose TM rose while CLK was
high may run one edge early throughout, which the testbench sees when the second trial code
appears on the 9th edge. Every output is checked 1 ns after every CLK edge.

The model runs on the parameters of one fit of the model bench at tt_3v3_27, kept in
`model/params/tt_3v3_27.txt` (`make model-fit model-params`), because benches share no results. The
search figures do not hang on that fit, since the testbench takes |VOD| against code from the
model itself. The testbench sets the model's time step to 0.1 ns (5 ps in the model) with a
defparam, which cuts the run from about 6 minutes to 15 s. The inputs hold static data, so only
the receiver's integration would see the step.

| case | what it checks |
|---|---|
| trim_in_passthrough | TRIM_OUT equals TRIM_IN at once for codes 0 to 15 in normal mode |
| sleep_normal_mode | PD follows SLEEP at once in normal mode |
| search_code_0 to search_code_15 | IBIAS set so that 350 mV lies midway between the code and the next, and the table must predict that code. The search must end on it. |
| strobed_code_5, strobed_code_10 | the comparator tells the truth only from the falling edge before each expected CMP sample to the falling edge after, so a search that samples at any other edge fails |
| noisy_threshold_at_code_7, _12 | IBIAS set so that a code gives 350 mV, CMP toggling at random within 2 mV of it. The search must end with DONE on time, on a code that some choice of the noisy answers reaches. |
| reset_mid_search | RST_N low after 25 edges returns TRIM_OUT to 1000 and DONE to 0 at once, and the search after release is exact |
| tm_dropped_mid_search | TM low after 17 edges gives TRIM_IN at once and no DONE for 60 periods, and TM rising starts an exact search |
| sleep_tester_mode | SLEEP high throughout a search leaves PD low, and PD follows SLEEP again when TM falls |
| code_held_after_done | IBIAS cut by 30 % after DONE moves neither TRIM_OUT nor DONE |
| reset_release_in_tester_mode | a search started by RST_N rising with TM high |
| tm_rising_while_clk_high | TM rising 0.5 ns and 9.5 ns after a CLK rising edge, each followed by an exact search on the timing table or one edge ahead of it |
| clock_gated_in_normal_mode | no rising edge on the gated clock or into the clock gate while TM is low, and edges in tester mode |

The reset test (`tb/reset_test.sv`) holds enarep_ctrl alone. Every input starts unknown, RST_N
is asserted, and then each of the 128 combinations of TM, SLEEP, CMP and TRIM_IN is held through a
reset and 1 µs after it, followed by 128 changes of level out of reset. Every output bit is
sampled every 5 ns from the first reset on, and each unknown or floating bit counts. It runs on
the RTL and on a gate netlist that `tb/logic.sh` maps with Yosys onto the kit's cells, both on the
kit's Verilog cell models. Note that an RTL testbench must leave RST_N and TM unknown at time
zero, since a reset that is low from the first instant has no falling edge for the flops' event
controls.

The `logic` bench runs `tb/logic.sh`, which compiles and runs both with Icarus (`iverilog
-g2012`) and prints `failures` and `unknown_outputs` through `measure/logic_report.py`. A
compile error, a simulator error or a log that stops early fails the bench. The planted fault
`settle_count` (`tests/faults/settle_count.patch`) shortens every step by one CLK period.

## Normal-mode proof

The same bench proves the normal-mode gate netlist against the whole one (`measure/normal_mode.py`),
on the SPICE files that the transistor benches simulate rather than on a new synthesis. The script
reads both subcircuits, and every line must be a comment, the `.subckt` or `.ends` line or a call of
one of the kit's cells with its supplies on VDD and VSS. It writes each call as an instance of that
cell in Verilog with the kit's SPICE pin names, so the Verilog view holds exactly the cells and nets
of the SPICE. Each output of a flop or of the clock gate (cells with `ff`, `latch` or `statetable`
in the kit's typical Liberty) becomes a free input, so the proof holds for every flop state. A net
with two drivers or a loop through gates fails the script, because either would let the SAT solver
prove anything.

Yosys reads the Liberty's cell functions, joins both netlists with TM tied low and their other
inputs shared, and runs `sat -prove` on the exclusive OR of each pair of outputs (PD, DONE and
TRIM_OUT[3:0]). The bench prints `normal_mode_differing_outputs`, the number of outputs with a
counterexample, which the own row normal_mode_netlist holds to 0. An unreadable line, a missing
netlist, a failed Yosys run or a log without one verdict for each output exits non-zero, so the row
has no figure. `tests/test_normal_mode.py` runs the proof on copies of both netlists, and on a
normal-mode netlist whose TRIM_OUT[2] multiplexer takes TRIM_IN[1] in place of TRIM_IN[2], which
must give one differing output.

## Flow

`flow/run.sh` runs the kit's stock ORFS flow once in `build/flow/run`, with `flow/config.mk` and
`flow/constraint.sdc`. It then times the routed database with OpenSTA, one Liberty corner in a
session, and runs the flow's KLayout DRC on the GDS. The flow repairs the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty of the kit together, with 0.1 ns of hold margin. The SDC gives a
20 ns clock, 4 ns of input and output delay on every port against CLK, and a derate of 0.95
early and 1.05 late on cells and nets. The clock tree has clusters of 8 and buffers every 100 µm,
because the Liberty's fanout limit of 8 binds the tree too. Metal1 to Metal5 get tracks at 0.48 µm
across and 0.42 µm up, the router a layer adjustment of 0.3, and the fill has no decap cells.

`measure/flow_report.py` reads the router's final violation count, the antenna count of the
router and of OpenSTA's check on the final database, the worst setup and hold slack at each
corner, and the KLayout report. The kit's global density rules (AFil.g, GFil.g, M1.j/k to M5.j/k,
M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d) flag the outline of a lone block on every layer,
because they judge a whole die with its fill, so the report names them and counts every other
rule in `gds_drc_violations` (own row flow_gds_drc).

## Results

| row | limit | figure |
|---|---|---|
| logic_bench | 0 failures | 0, 29 cases |
| logic_reset | 0 unknown output bits | 0 on the RTL and on the Yosys netlist |
| flow_drc | 0 routing violations | 0 |
| flow_antenna | 0 | 0 |
| flow_setup_slow | ≥ 0 ns | 11.102 ns |
| flow_hold_slow | ≥ 0 ns | 0.300 ns |
| flow_setup_fast | ≥ 0 ns | 11.625 ns |
| flow_hold_fast | ≥ 0 ns | 0.126 ns |
| flow_gds_drc (own) | 0 | 0 |
| normal_mode_netlist (own) | 0 outputs that differ | 0 |

The figures are from runs of `signoff sim` on 2026-12-25 with CLK stopped by the AND, logic_bench,
logic_reset and normal_mode_netlist from the logic bench at 16:09 UTC (25 s of wall time) and the
flow rows from the flow bench at 16:04 UTC (72 s), and the CI run of 9b1290a (17:50 UTC)
gave the same figures. In the CI run of 35ddfca, before the AND, the setup slack was 11.220 ns (slow) and 11.674 ns (fast) and the hold slack
0.297 ns and 0.125 ns. With the normal-mode netlist's TRIM_OUT[2] multiplexer moved to TRIM_IN[1]
in the build folder, normal_mode_netlist failed with 1 (logic bench, 14:36 UTC), and with a
resistor line added the bench exited with an error and gave no figure. The worst setup path at
both corners runs from TM through the TRIM_OUT multiplexer to a pin, inside the 4 ns port budgets
on either side. The worst hold path is the CMP synchroniser's own flop-to-flop path. In the run of 10:44 UTC the routed block
was 100.6 µm square and held 83 cells with 1,450 µm² of cell area, fill aside, with a settle count
of eight.

The planted fault settle_count, applied to a copy, failed 25 of the 28 cases with 416 failed
checks (logic bench script, 10:43 UTC, settle count of eight), and 406 checks with the settle
count of six (11:05 UTC). The planted fault sync_stage, a decision taken from the first
synchroniser flop, failed the two strobed cases alone (104 checks at 10:43 UTC, 92 at 11:05 UTC). Outside the benches, the
testbench passed on the Yosys netlist (10:44 UTC) and on the flow's routed netlist `6_final.v`
(10:46 UTC), each with the parameter declaration added by hand, and the reset test found no
unknown output bit on the routed netlist (10:46 UTC). All of these ran on the kit's zero-delay
cell models.
