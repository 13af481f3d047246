# enarep

enarep is an LVDS one-to-two repeater macro on IHP SG13G2. One receiver takes 400 Mb/s LVDS at
0.2 to 2.4 V common mode and feeds two current-steering H-bridge drivers, each trimmed by a 4-bit
code and held at 1.2 V common mode by its own CMFB loop. The analog part runs on sg13_hv devices
from VDD = 3.0 to 3.6 V and -40 to 85 C. A 1.2 V supply (VDDL) feeds the control inputs, and the
macro sleeps between bursts.

The receiver has complementary NMOS and PMOS input pairs. Their branch currents pass through two
max-current selection cells into diode loads, so the gain stays even where both pairs conduct and
where only one does. A two-stage comparator with cross-coupled positive feedback in its first stage
follows ("A New High Speed LVDS Repeater", sections B and C).

```
 VDDL                          VDD
 PD ───────► ls_pd ── pd_h ──► bias, cmref, rx_core, drv A, drv B     (1 = sleep)
 TRIM[3:0] ► ls_up ×4 ── trim_h[3:0] ─────────────► DACs of drv A and drv B
                   IBIAS ─► bias ─► rx_core tail, DAC references, cmfb_amp, cmref
 INP/INN ─┬─► rx_core ─┬─ N pair ─┐
          │            └─ P pair ─┴► max-current selectors ► diode loads
          │                          ► hysteresis comparator ► rx_out, rx_outb
          │                               ├─► drv A: drv_predrv ► drv_core ► OAP/OAN
          │                               │          cmfb_amp ◄── rppd sense, vref
          │                               └─► drv B (same) ► OBP/OBN
          └─► failsafe: pull-ups, common mode against VDD − I·R ── fs_h ─┬─► both predrivers
                                                                    └─► ls_down ─► FAILSAFE
 cmref ── vref 1.20 V ──► cmfb_amp of each driver
```

When the input lines are open, the fail-safe pulls both pins up to VDD, raises FAILSAFE and holds
both drivers in data state 1 (section Open-line fail-safe).

## Results

Every row below comes from one run of `bash .ci/run` (`make test`) in a fresh clone of commit
9b1290a with an empty HOME, started at 17:50 UTC on 2026-12-25. It exited 0 with SIGNOFF OPEN for
enarep and SIGNOFF PASS for rx_core. The run took 20.8 minutes of wall time on 8 cores, 0.8 minutes
over the project's 20-minute aim, and 126 CPU-minutes (`make test`: 1245 s wall, 7520 s user and
54 s system), and its longest single simulation was the trim bench at ss_3v0_m40 (226 s). The last CI run, of 6503b4f at 18:37 UTC, which
adds documents, the code sweep's solver and pending rows with project keys, gave the same spec
table and values to the digit and the same verdicts in 21.0 minutes of wall time and 126
CPU-minutes (`make test`: 1254 s wall, 7484 s user and 55 s system). rx_core is drawn, so every bench that holds it runs
its extracted netlist (Magic's capacitance, parallel fingers merged), with every other analog
block on its schematic. Benches that hold the whole macro run the logic as the kit's standard
cells, the whole gate netlist where it acts (trim, ipd, vddl_off) and its normal-mode output cells
elsewhere, which the logic bench proves equal to the whole netlist with TM low (see Cells).
"Source" says which. "Worst" is the figure nearest its limit over every corner, common mode, load
and mismatch sample that the row runs, "where" is the run that gave it, and "margin" is its
distance to the limit. Every bench drives the host pins through the models of Bench conventions.

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the same rows with their minimum,
typical and maximum, the production trim procedure, the untrimmed |VOD| at code 8 at every corner
and the plots. `make datasheet` types its tables out from a run's values.

| row | limit | worst | where | margin | source | status |
|---|---|---|---|---|---|---|
| repeat_tt: PRBS7 at 400 Mb/s, tt | 0 errors | 0 | tt_3v3_27, vcm 1.2 | | extracted rx_core, normal-mode logic | met |
| prbs400: PRBS7 at 400 Mb/s, vcm 0.2, 1.2, 2.4 | 0 errors | 0 | all 15 runs | | extracted rx_core, normal-mode logic | met |
| prbs622: PRBS7 at 622 Mb/s, tt (stretch) | 0 errors | 0 | all 3 runs | | extracted rx_core, normal-mode logic | met |
| tpd: propagation delay (stretch) | ≤ 3.5 ns | 2.688 ns | ss_3v0_85, vcm 0.2 | 0.81 ns | extracted rx_core, normal-mode logic | met |
| idd_400: supply current, tt | ≤ 20 mA | 10.80 mA | tt_3v3_27, vcm 1.2 | 9.2 mA | extracted rx_core, normal-mode logic | met |
| vod_trimmed: \|VOD\| at the code the logic found | 300 to 400 mV | 336.8 mV | tt_3v3_27 | 36.8 mV | extracted rx_core, whole logic | met |
| vocm: common mode at that code | 1.14 to 1.26 V | 1.2100 V | ss_3v0_m40 | 50 mV | extracted rx_core, whole logic | met |
| trim_lsb | 10 to 14 mV | 13.09 mV | ff_3v6_m40 | 0.91 mV | extracted rx_core, whole logic | met |
| trim_span_up | ≥ 25 % | 25.64 % | ss_3v0_m40 | 0.64 % | extracted rx_core, whole logic | met |
| trim_span_down | ≥ 25 % | 29.20 % | ss_3v0_m40 | 4.2 % | extracted rx_core, whole logic | met |
| vod_code8: untrimmed \|VOD\| at code 8 | none | 344.8 to 353.7 mV | all corners | | extracted rx_core, whole logic | measured |
| cmfb_pm: CMFB phase margin, 2 and 10 pF | ≥ 50° | 55.67° | ff_3v6_85, 2 pF | 5.7° | schematic | met |
| wakeup | ≤ 200 ns | 144.1 ns | ss_3v0_m40 | 55.9 ns | extracted rx_core, normal-mode logic | met |
| ipd: power-down current, CLK at 50 MHz | ≤ 2 µA | 0.527 µA | ff_3v6_85 | 1.47 µA | extracted rx_core, whole logic | met |
| startup: either supply order, 1 µs ramps | 0 errors | 0 | all 10 runs | | extracted rx_core, normal-mode logic | met |
| hysteresis, 10 mismatch samples | 15 to 45 mV | 41.8 mV in 149 runs | ss_3v0_85, vcm 2.4, sample 6 | 3.2 mV | extracted rx_core | open: sample 8 at ff_3v6_m40, vcm 0.2 stopped |
| model_tpd: model against transistors | ≤ 15 % | 4.80 % | ff_3v6_85 | 10.2 % | model, against extracted rx_core, normal-mode logic | met |
| logic_bench: failures | 0 | 0 | 29 cases | | RTL with the model, Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | RTL and gate netlist | | RTL and Yosys netlist, Icarus | met |
| flow_drc, flow_antenna | 0, 0 | 0, 0 | | | routed block | met |
| flow_setup_slow, flow_setup_fast | ≥ 0 ns | 11.10 ns, 11.63 ns | | 11.10 ns | routed block, 5 % derate | met |
| flow_hold_slow, flow_hold_fast | ≥ 0 ns | 0.300 ns, 0.126 ns | | 0.126 ns | routed block, 5 % derate | met |
| normal_mode_netlist (own): outputs that differ, TM low | 0 | 0 | Yosys proof on the gate netlists | | gate netlists | met |
| model_vod_step (own): fitted \|VOD\| step | 10 to 14 mV | 13.09 mV | ff_3v6_m40 | 0.91 mV | model, fitted from block runs | met |
| fs_detect (own): open lines, 2 pF a pin | ≤ 1000 ns | 841 ns | ss_3v0_85, vcm 0.2 | 159 ns | extracted rx_core, normal-mode logic | met |
| fs_release (own): errors from 100 ns after reconnection | 0 | 0 | all 10 runs | | extracted rx_core, normal-mode logic | met |
| fs_connected (own): FAILSAFE rises before the lines open | 0 | 0 | all 10 runs | | extracted rx_core, normal-mode logic | met |
| fs_asserts_prbs, fs_asserts_wake (own) | 0, 0 | 0, 0 | all 15 and all 5 runs | | extracted rx_core, normal-mode logic | met |
| fs_vt (own): rising threshold | ≥ 2.55 V | 2.585 V | ss_3v0_85 | 35 mV | schematic | met |
| fs_vt_margin (own): VDD − 0.3 V − V_T | ≥ 0 | 40 mV | ff_3v6_m40 | 40 mV | schematic | met |
| fs_hyst (own) | 20 to 60 mV | 49.95 mV | ss_3v0_85 | 10.1 mV | schematic | met |
| fs_vt_3sigma, fs_vt_margin_3sigma (own), 30 samples | ≥ 2.55 V, ≥ 0 | 2.900 V, 53 mV | tt_3v3_27 | 53 mV | schematic | met |
| fs_detect_fast (own, stretch): 0.5 pF a pin | none | 284 ns | ss_3v0_85, vcm 0.2 | | extracted rx_core, normal-mode logic | measured |
| dac_step (own): one driver, codes 0 to 15 | 10 to 14 mV | 13.09 mV | ff_3v6_m40 | 0.91 mV | schematic | met |
| vocm_code0 (own) | 1.14 to 1.26 V | 1.194 V | ff_3v6_85 | 54 mV | extracted rx_core, whole logic | met |
| vocm_code15 (own) | 1.14 to 1.26 V | 1.194 V | ss_3v0_85 | 54 mV | extracted rx_core, whole logic | met |
| vocm_mismatch (own), 10 samples | 1.14 to 1.26 V | 1.234 V | tt_3v3_27, sample 2 | 26 mV | schematic | met |
| vocm_3sigma (own), 30 samples, mean ± 3σ | 1.14 to 1.26 V | 1.167 V | tt_3v3_27 | 27 mV | schematic | met |
| offset_3sigma (own), 30 samples, mean ± 3σ | ±30 mV | −20.3 mV | tt_3v3_27, vcm 0.2 | 9.7 mV | extracted rx_core | met |
| hyst_3sigma (own), 30 samples, mean ± 3σ | 15 to 45 mV | 41.0 mV | tt_3v3_27, vcm 0.2 | 4.0 mV | extracted rx_core | met |
| vddl_off_idd (own): VDDL at 0 V for 1 ms | ≤ 2 µA | 0.023 µA | ff_3v6_85 | 1.98 µA | extracted rx_core, whole logic | met |
| vddl_off_hiz (own): output current, VDDL at 0 V | ≤ 1 µA | 0.0007 µA | ff_3v6_85 | 1.0 µA | extracted rx_core, whole logic | met |
| flow_gds_drc (own): KLayout DRC of the block | 0 | 0 | | | routed block | met |
| dyncm_pp (own, stretch): common mode peak-to-peak | none | 317.9 to 420.5 mV at 0 pF, 63.0 to 90.4 at 2 pF, 15.0 to 20.7 at 10 pF | four corners | | extracted rx_core, normal-mode logic | measured, tt_3v3_27 open |
| wake_vod_peak, wake_vocm_peak (own, stretch) | none | 453 to 847 mV, 1.196 to 1.290 V | all corners | | extracted rx_core, normal-mode logic | measured |
| rx_core: hysteresis_alone, vcm 0.2, 1.2, 2.4 | 15 to 45 mV | 35.8 mV | ss_3v0_85, vcm 2.4 | 9.2 mV | extracted rx_core | met |

rx_core alone (`signoff run signoff/rx_core.toml` in the same CI run) passes DRC with zero errors
and LVS and ends SIGNOFF PASS. enarep ends SIGNOFF OPEN: one of the 150 runs of the hysteresis row
(sample 8 at ff_3v6_m40, vcm 0.2) stopped in ngspice, and it stands in `signoff/pending` with the
three attempts of doc/failures.md. Each of the seven planted faults is caught in that run: the
CMFB sink drawn ten times too wide fails cmfb_pm, the code-2 DAC unit copied from the code-4 unit
fails model_vod_step and (a second entry) dac_step, the fail-safe's splitter diode drawn at the
width of its tail device fails fs_vt_margin, a settle count one clock short and a decision taken
from the first synchroniser flop each fail logic_bench, and a dummy left on its neighbour's drain
in the layout fails LVS.

The powerup bench with 1 ms ramps (`make powerup-slow`, started 16:08 UTC) repeated PRBS7 with no
error in both supply orders at ss_3v0_m40, after the bias cell's new sleep state. `make crossings`
ran on the macro with the fail-safe from 16:03 UTC (doc/crossings.md). Every crossing run passed
except benches/dev/drv_predrv.sp at ss_3v0_m40_bcs, which found no operating point.

![Eye of both outputs](doc/eye.png)

The eye above is from the prbs bench at tt_3v3_27 and vcm 1.2 V in the CI run named above, and the
plot below from the code sweeps that `make plots` runs at each corner (benches/dev/trim_sweep.sp,
run named in the datasheet).

![|VOD| and VOCM against trim code](doc/trim.png)

![rx_core layout](doc/rx_core.png)

The layout above is rx_core as `layout/rx_core.py` draws it, 121.8 × 83.5 µm. The input pairs are
common-centroid, the diodes, selector mirrors and stage-1 devices are interdigitated with dummies at
the ends of each group, and the signal path sits in one N row and one mirrored P row whose wiring
channels face each other.

## Known weaknesses

Each is described with its cause in doc/failures.md.

- At ss_3v0_m40 with the inputs at 2.4 V common mode, ngspice finds the macro's operating point
  only by its transient fallback or not at all: the sweep's normal-mode runs there and the
  failsafe bench at vcm 2.4 stand in `signoff/pending`. Every other operating point of the sweep
  converges by gmin stepping. The cause is not found; the receiver's outputs and FS_H held ideal
  together let it converge, and neither alone does.
- The receiver's hysteresis latch stops ngspice with "timestep too small" at its trip point in
  some mismatch samples at the default reltol, so the decks that sweep the receiver's trip points
  (hyst, rx_hyst and the model's rx_trip) run reltol 1e-4 with a 1 ns maximum step.
- The trim bench drives its logic pins through the tester's 50 Ω channels. Behind a host's 1 kΩ
  the clock edges take about 1 ns, and the search transient stopped ngspice just after clock
  edges at three corners.
- The fail-safe detects open lines with 2 pF a pin in up to @FSDETECT@ against 1 µs, so the
  wiring and pads of the assembled macro have little time to spend. The pins rise toward VDD with
  τ = R_pu·C_pin, and V_T lies within 0.45 V of VDD, so detection takes about two time constants
  of the 170 kΩ pull-ups. With 0.5 pF a pin it takes about 280 ns, where the reference receiver
  gives 80 ns.
- The predriver's force on equal receiver outputs adds gate load to the receiver, and tpd rose
  by 40 to 60 ps (prbs bench, 23:14 to 23:21 UTC).
- Extracted, rx_core takes 1.85 ns from the pins to OUT at ss_3v0_85 against its 1.8 ns budget
  (benches/dev/rx_tran.sp, 07:11 UTC run). cmref settles in 103 to 123 ns against its 80 ns
  budget and draws about 130 µA against 0.1 mA, and the predriver takes 0.59 mA at tt_3v3_27
  against 0.5 mA (benches/dev/cmref_wake.sp and drv_predrv.sp).
- The real-number model's fitted sleep current is slightly negative at three corners since the
  fail-safe came in, and its fail-safe delays are fitted from large steps across the thresholds
  (doc/model.md).

## Ports

| pin | direction | levels | notes |
|---|---|---|---|
| VDD, VDDL, VSS | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | one ground, tied to the substrate |
| INP, INN | input | VCM 0.2 to 2.4 V, \|VID\| at least 100 mV | gates only, no on-chip termination |
| OAP, OAN, OBP, OBN | output | \|VOD\| 300 to 400 mV into 100 Ω, VOCM 1.2 V ± 60 mV | high impedance in sleep |
| IBIAS | input | 20 µA into the pin | into the bias diode, in sleep too, so the pin stays charged for the wake |
| CLK, RST_N, TM, CMP | input | VDDL logic | tester clock, reset, tester mode and compare bit of the control logic |
| SLEEP | input | VDDL logic | 1 = sleep in normal mode; the macro also sleeps whenever VDDL is absent |
| TRIM_IN[3:0] | input | VDDL logic | driver current code in normal mode, 8 is mid-scale |
| DONE, TRIM_OUT[3:0] | output | VDDL logic | end of the trim search and the code on the DACs |
| FAILSAFE | output | VDDL logic | 1 = input lines open and both outputs forced to state 1 (OAP above OAN), low in sleep |

## Cells

Leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`.
The two levels above them are hand-written SPICE: `spice/drv.sp` (one driver) and `spice/enarep.sp`
(the macro). The control logic enters as the kit's standard cells: `make build` maps
`rtl/enarep_ctrl.sv` with Yosys (`spice/enarep_ctrl_synth.tcl`, typical 1.2 V Liberty, tie cells
for constants) and `spice/gates_to_spice.py` types the gate netlist out as SPICE of the kit's
cells, 51 cells and 712 transistors.

`spice/enarep.sp` holds two versions of the macro. `enarep` has the whole gate netlist, as a
user's top level has it, and is used where the logic acts (the trim search, the power-down current
with CLK running, the loss of VDDL, the operating-point sweep). In normal mode TM low holds every
flop in reset, so `enarep_normal` keeps only the nine output cells between the pins and the
shifters, which the logic bench proves equal to the whole netlist with TM low (doc/logic.md). The
prbs, wake, powerup, dyncm and failsafe benches use it, since the whole netlist would nearly
treble their run time.

| cell | contents |
|---|---|
| bias | IBIAS diode and cascoded 20 µA sinks to every block, with a wake boost after pd_h falls (not on the lines of cmref and the fail-safe); in sleep the host current stays in the diode and only the mirror gate line is grounded |
| cmref | bandgap-referenced 1.20 V common-mode target with its amplifier and start-up path |
| ls_up | VDDL inverter on sg13_lv and an hv cross-coupled shifter, latched at the rails without VDDL (trim bits) |
| ls_pd | the PD shifter: ls_up with a weak pull-up toward sleep, gated by cmref's bias line so that it draws about 7 nA while awake and nothing asleep |
| rx_core | complementary pairs, max-current selectors, hysteresis comparator, output inverters; drawn by `layout/rx_core.py` |
| drv_predrv | gate drives of the four bridge switches, every switch off in sleep, the bridge held in state 1 while FS_H is high or while the receiver outputs are equal |
| failsafe | switched 170 kΩ rppd pull-ups on INP and INN, and a comparator of the pins' common mode against VDD less I·R with switched-tap hysteresis, giving fs_h |
| ls_down | fs_h down to VDDL as FAILSAFE: an hv inverter on VDDL and an sg13_lv inverter |
| drv_core | H-bridge, cascoded top PMOS and bottom NMOS trim DACs from one reference, CMFB sink, rppd sense legs with MIM capacitors |
| cmfb_amp | error amplifier between the sense midpoint and vref, driving the CMFB sink |
| enarep_ctrl | control logic on VDDL, the kit's standard cells from `rtl/enarep_ctrl.sv` |

The trim DAC adds equal units, so |VOD| = I_u·(19 + code)·(100 Ω ∥ 20 kΩ) with I_u about 130 µA.
Code 8 gives about 350 mV and the code range covers 350 mV ± 25 %.

## Open-line fail-safe

When the far-end driver is absent, in high impedance or unplugged, the fail-safe pulls both pins
up to VDD through 170 kΩ of rppd and compares their common mode with a threshold
V_T = VDD − I·R. The current is 16 µA of a 20 µA line of the bias cell, and the other 4 µA are the
comparator's tail. The line carries nothing in sleep, so V_T starts at VDD after every wake and
cannot trip while the bias settles. A PMOS pair selects the threshold resistor's upper tap until
fs_h rises and the lower tap after, which sets about 40 mV of hysteresis. fs_h forces both
predrivers to data state 1 in their first gates, and ls_down carries it to the FAILSAFE pin. The
logic is not involved. The design follows the pull-up fail-safe of "1-Gb/s CMOS Low-Voltage
Differential Signaling Receiver and Fail-Safe Circuit for Display Applications" (section 2.2).

The failsafe bench opens the lines of a far-end source running PRBS7 (100 Ω across the pins,
2 pF a pin) for 1.05 µs and reconnects them with the pattern running. `measure/failsafe.py` gives
the detection time, the release and the bit errors after reconnection. The datasheet's section
Open-line fail-safe gives the figures at every corner and the integration notes.

## Trim procedure

The production trim runs on the tester, with the search in enarep_ctrl:

1. Hold the macro in tester mode (TM high) with static data in state 1 and CLK at 50 MHz. The
   logic keeps the macro awake and starts from code 1000.
2. Drive CMP high while |VOD| of output A is above 350 mV. For each bit from the MSB down the
   logic sets the bit, waits, samples CMP and clears the bit if CMP is high.
3. After DONE rises, read TRIM_OUT[3:0]. The host stores the code and drives it on TRIM_IN[3:0]
   before TM falls.

The trim bench does what production does, in one deck: the logic's gate netlist searches at
3.3 V, VDDL 1.2 V and 27 C on the corner's process with CMP from a comparator in the bench, and
the code it finds is held and read at the corner's own supplies and temperature, followed by
codes 0, 8 and 15 for the step and the spans. `measure/trim.py` rebuilds each of the four steps
from TRIM_OUT and |VOD| and fails the run if a step went against its |VOD| by more than 2 mV.

## Control logic and model

enarep_ctrl (`rtl/enarep_ctrl.sv`) sits on VDDL between the host pins and the PD and TRIM level
shifters. In normal mode (TM low) TRIM_OUT follows TRIM_IN and PD follows SLEEP through gates
alone, and the clock is stopped at the logic's first gate. In tester mode it runs the trim search
above. Its timing, registers, testbench, reset test, normal-mode proof and the stock OpenROAD
flow are described in [doc/logic.md](doc/logic.md).

The real-number model (`model/enarep.sv`) carries the records too long for transistor runs
(PRBS15, trim against bias error, hysteresis against common mode, open lines). The model bench
fits it at each corner from block runs and compares its delay with a whole-chain transistor run
(row model_tpd). Its equations, fit and records are in [doc/model.md](doc/model.md).

## Building and checking

The project needs ngspice, xschem, Yosys, OpenROAD with the stock flow under `FLOW_HOME`, KLayout,
Icarus Verilog, the IHP SG13G2 kit under `PDK_ROOT`, python3 with NumPy, pytest and the `signoff`
command. `make test` installs pytest with pip and Icarus from Debian where they are missing, and
`make plots` installs matplotlib. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list in `signoff/pending`.

```
make          # netlists, stimuli, then the prbs bench at tt_3v3_27 (errors, supply current, delay)
make test     # everything from source, the measurement tests, then signoff run on each configuration
```

rx_core is drawn by `layout/rx_core.py`. `make build` extracts it with `signoff extract` and
merges the parallel fingers that Magic writes one by one (`layout/merge_fingers.py`, 309
transistors into 71), and every bench that holds rx_core simulates that netlist. DRC and LVS run
on the GDS. The kit's KLayout deck holds the latch-up rule LU.b and the wide-metal spacing rules
(M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.b, TM2.bR), so the project writes no second check of
them.

### Bench conventions

Every bench of the sign-off and crossings configurations and of the model bench runs exactly
`.options method=gear rshunt=1e12` on ngspice's default solver, which puts 1 TΩ from every node
to ground, a picoampere per volt, and sets at most a maximum step of its own. The host pins are
driven as a host drives them, with the models in `benches/host.inc`. Each logic input (CLK, RST_N,
TM, CMP, SLEEP, TRIM_IN[3:0], and PD where a driver deck stands in for the logic) comes from a
source with real edges through 1 kΩ, with 0.5 pF on the pin. IBIAS comes from a 20 µA source with
10 MΩ in parallel and 1 pF on the pin. The trim bench, which models production, drives its pins
through the tester's 50 Ω channels with the same pin capacitance. No deck sets a nodeset or an
initial condition, and a latch state that a bench needs is reached by the pin sequence that sets
it in use. `python3 -m tests.bench_options`, which `make test` runs, reads every deck, fails on
any other option, and prints the decks it read and each exception. The decks that sweep the
receiver's trip points (hyst, rx_hyst and the model's rx_trip) are the exception: they keep
reltol 1e-4 with a 1 ns maximum step, because the receiver's stage-1 latch stops ngspice at the
trip at the default tolerance (doc/failures.md). A top-level simulation of the macro needs
nothing but the same setting and pin models (datasheet, Simulating the macro).

`.ci/run` installs what it uses and calls `make test`. Five more targets are run by hand, and
their results are recorded in the files named:

```
make crossings                           # block benches and the sweep at the crossings, the macro at two (doc/crossings.md)
make powerup-slow                        # powerup with 1 ms ramps at ss_3v0_m40 (doc/failures.md)
make dev BENCH=rx_tran CORNER=ss_3v0_85  # one block deck from benches/dev at one corner
make plots                               # the datasheet's plots in doc/, with the code sweeps (installs matplotlib)
make datasheet RUN_NAME="..."            # doc/datasheet.md from build/signoff and build/plots
```

| folder | contents |
|---|---|
| xschem | leaf cells |
| spice | driver and macro levels, the logic's synthesis script and its SPICE writer |
| benches | ngspice decks, one for each bench of the specification's rows |
| benches/dev | block decks run while designing (delay, wake of one block, sweeps) |
| measure | PRBS7 writer, bit-error counter, trim search and wake timer used by the benches, the report readers of the logic bench and the flow, and the normal-mode proof |
| rtl | enarep_ctrl |
| tb | logic testbench around the model, reset test and the logic bench's script |
| flow | ORFS configuration, SDC, the flow bench's script and its per-corner timing script |
| layout | rx_core drawing script and the finger merge of its extraction |
| model | real-number model, its testbench, fit and records, and the fit at tt_3v3_27 |
| benches/model | block and whole-chain decks of the model bench |
| tests | tests of `measure`, of the model and its fit, and of the finger merge, with their inputs in tests/cases |
| signoff | configuration, the locked limits, the pending list |
| crossings | configuration of the crossing corners |
| doc | design review, failures, crossings, real-number model |
