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
4c6d129 with an empty HOME, started at 00:20 UTC on 2026-12-26 (CI line below). rx_core is drawn,
so every bench that holds it runs its extracted netlist (Magic's capacitance, parallel fingers
merged), with every other analog block on its schematic. Benches that hold the whole macro run
the logic as the kit's standard cells, the whole gate netlist where it acts (trim, ipd, vddl_off,
the operating-point sweep) and its normal-mode output cells elsewhere. "Worst" is the figure
nearest its limit over every corner, common mode, load and mismatch sample that the row runs,
"where" is the run that gave it, and "margin" is its distance to the limit. Every bench drives
the host pins through the models of Bench conventions. The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the same rows with their minimum, typical and
maximum, the production trim procedure and the plots.

CI line: the last run, of commit 226bf45 (12:14 UTC), exited 0 in 54.0 minutes of wall time on
8 cores of 2.0 GHz, with 384 CPU-minutes (`make test`: 3232 s wall, 22,950 s user and 109 s
system), and its longest single simulation was the trim bench at ff_3v6_m40 (435 s); 12 runs
took over 5 minutes (trim and powerup). It ran the same benches as the run of 3294328 (00:58 UTC,
26.2 minutes, 183 CPU-minutes, longest run 235 s) and took about 2.1 times its CPU time. Its
values.csv equals, in both configurations, that of the CI run of 439b5bc (11:15 UTC), and its
ipd, wakeup, tpd, idd_400 and trim_lsb values equal those of the Results table. Both runs are
over the project's 20 minutes and 150 CPU-minutes, and this one over its 5 minutes a run, which
`signoff/pending` lists.

| row | limit | worst | where | margin | source | status |
|---|---|---|---|---|---|---|
| repeat_tt: PRBS7 at 400 Mb/s, tt | 0 errors | 0 | tt_3v3_27, vcm 1.2 | | extracted rx_core, normal-mode logic | met |
| prbs400: PRBS7 at 400 Mb/s, vcm 0.2, 1.2, 2.4 | 0 errors | 0 | all 15 runs | | extracted rx_core, normal-mode logic | met |
| prbs622: PRBS7 at 622 Mb/s, tt (stretch) | 0 errors | 0 | all 3 runs | | extracted rx_core, normal-mode logic | met |
| tpd: propagation delay (stretch) | ≤ 3.5 ns | 2.718 ns | ss_3v0_85, vcm 0.2 | 0.78 ns | extracted rx_core, normal-mode logic | met |
| idd_400: supply current, tt | ≤ 20 mA | 10.82 mA | tt_3v3_27, vcm 1.2 | 9.2 mA | extracted rx_core, normal-mode logic | met |
| vod_trimmed: \|VOD\| at the code the logic found | 300 to 400 mV | 336.8 mV | tt_3v3_27 | 36.8 mV | extracted rx_core, whole logic | met |
| vocm: common mode at that code | 1.14 to 1.26 V | 1.1952 V | ff_3v6_85 | 55 mV | extracted rx_core, whole logic | met |
| trim_lsb | 10 to 14 mV | 13.09 mV | ff_3v6_m40 | 0.91 mV | extracted rx_core, whole logic | met |
| trim_span_up | ≥ 25 % | 25.65 % | ss_3v0_m40 | 0.65 % | extracted rx_core, whole logic | met |
| trim_span_down | ≥ 25 % | 29.19 % | ss_3v0_m40 | 4.2 % | extracted rx_core, whole logic | met |
| vod_code8: untrimmed \|VOD\| at code 8 | none | 344.8 to 353.7 mV | all corners | | extracted rx_core, whole logic | measured |
| cmfb_pm: CMFB phase margin, 2 and 10 pF | ≥ 50° | 55.68° | ff_3v6_85, 2 pF | 5.7° | schematic | met |
| wakeup | ≤ 200 ns | 131.6 ns | ss_3v0_m40 | 68.4 ns | extracted rx_core, normal-mode logic | met |
| ipd: power-down current from VDD and VDDL (IBIAS keeps its 20 µA), CLK at 50 MHz | ≤ 2 µA | 0.530 µA | ff_3v6_85 | 1.47 µA | extracted rx_core, whole logic | met |
| startup: either supply order, 1 µs ramps | 0 errors | 0 | all 10 runs | | extracted rx_core, normal-mode logic | met |
| hysteresis, 10 mismatch samples | 15 to 45 mV | 38.79 mV in 150 runs | ss_3v0_85, vcm 2.4, sample 8 | 6.2 mV | extracted rx_core | met |
| model_tpd: model against transistors | ≤ 15 % | 4.87 % | ff_3v6_85 | 10.1 % | model, against extracted rx_core, normal-mode logic | met |
| logic_bench, logic_reset, normal_mode_netlist | 0 | 0 | doc/logic.md | | RTL, gate netlists, Icarus and Yosys | met |
| flow_drc, flow_antenna, flow_gds_drc | 0 | 0 | | | routed block | met |
| flow setup slack, slow and fast | ≥ 0 ns | 11.10 ns, 11.63 ns | | 11.10 ns | routed block, 5 % derate | met |
| flow hold slack, slow and fast | ≥ 0 ns | 0.300 ns, 0.126 ns | | 0.126 ns | routed block, 5 % derate | met |
| op_normal (own): wrong states, normal mode | 0 | 0 in 28 runs | | | extracted rx_core, whole logic | open: ss_3v0_m40, vcm 2.4, both data states, no operating point by Newton |
| op_modes (own): sleep, tester mode, lines open | 0 | 0 in 15 runs | | | extracted rx_core, whole logic | met |
| model_vod_step (own): fitted \|VOD\| step | 10 to 14 mV | 13.09 mV | ff_3v6_m40 | 0.91 mV | model, fitted from block runs | met |
| fs_detect (own): open lines, 2 pF a pin | ≤ 1000 ns | 841 ns in 9 runs | ss_3v0_85, vcm 0.2 | 159 ns | extracted rx_core, normal-mode logic | open: ss_3v0_m40, vcm 2.4, no operating point |
| fs_release, fs_connected (own) | 0, 0 | 0, 0 in 9 runs | | | extracted rx_core, normal-mode logic | open: the same run |
| fs_asserts_prbs, fs_asserts_wake (own) | 0, 0 | 0, 0 | all 15 and all 5 runs | | extracted rx_core, normal-mode logic | met |
| fs_vt (own): rising threshold | ≥ 2.55 V | 2.587 V | ss_3v0_85 | 37 mV | schematic | met |
| fs_vt_margin (own): VDD − 0.3 V − V_T | ≥ 0 | 36.6 mV | ff_3v6_m40 | 36.6 mV | schematic | met |
| fs_hyst (own) | 20 to 60 mV | 49.57 mV | ss_3v0_85 | 10.4 mV | schematic | met |
| fs_vt_3sigma, fs_vt_margin_3sigma (own), 30 samples | ≥ 2.55 V, ≥ 0 | 2.899 V, 48 mV | tt_3v3_27 | 48 mV | schematic | met |
| fs_detect_fast (own, stretch): 0.5 pF a pin | none | 276.9 ns | ss_3v0_85, vcm 0.2 | | extracted rx_core, normal-mode logic | measured |
| dac_step (own): one driver, codes 0 to 15 | 10 to 14 mV | 13.09 mV | ff_3v6_m40 | 0.91 mV | schematic | met |
| vocm_code0, vocm_code15 (own) | 1.14 to 1.26 V | 1.194 V, 1.1936 V | ff_3v6_85, ss_3v0_85 | 54 mV | extracted rx_core, whole logic | met |
| vocm_mismatch (own), 10 samples | 1.14 to 1.26 V | 1.1775 V | ff_3v6_85, sample 1 | 37 mV | schematic | met |
| vocm_3sigma (own), 30 samples, mean ± 3σ | 1.14 to 1.26 V | 1.171 V | tt_3v3_27 | 31 mV | schematic | met |
| offset_3sigma (own), 30 samples, mean ± 3σ | ±30 mV | −22.1 mV | tt_3v3_27, vcm 0.2 | 7.9 mV | extracted rx_core | met |
| hyst_3sigma (own), 30 samples, mean ± 3σ | 15 to 45 mV | 18.2 mV | ff_3v6_85, vcm 2.4 | 3.2 mV | extracted rx_core | met |
| vddl_off_idd, vddl_off_hiz (own): VDDL at 0 V for 1 ms | ≤ 2 µA, ≤ 1 µA | 0.035 µA, 0.0016 µA | ff_3v6_85 | | extracted rx_core, whole logic | met |
| dyncm_pp (own, stretch): common mode peak-to-peak | none | 276.7 to 411.8 mV at 0 pF, 60.7 to 90.0 at 2 pF, 14.5 to 20.4 at 10 pF | all corners | | extracted rx_core, normal-mode logic | measured |
| wake_vod_peak, wake_vocm_peak (own, stretch) | none | 602.5 to 986.9 mV, 1.196 to 1.288 V | all corners | | extracted rx_core, normal-mode logic | measured |
| rx_core: hysteresis_alone, vcm 0.2, 1.2, 2.4 | 15 to 45 mV | 35.8 mV | ss_3v0_85, vcm 2.4 | 9.2 mV | extracted rx_core | met |

enarep ends SIGNOFF OPEN: the only rows that miss are the four spec rows of `signoff/pending`, all from one
operating point, ss_3v0_m40 with the inputs at 2.4 V common mode, where the sweep's two
normal-mode runs and the failsafe bench's run found no operating point by Newton. rx_core alone
(`signoff run signoff/rx_core.toml`) passes DRC with zero errors and LVS and ends SIGNOFF PASS.
Each of the seven planted faults is caught: the CMFB sink drawn ten times too wide fails cmfb_pm,
the code-2 DAC unit copied from the code-4 unit fails model_vod_step and (a second entry)
dac_step, the fail-safe's splitter diode drawn at the width of its tail device fails
fs_vt_margin, a settle count one clock short and a decision taken from the first synchroniser
flop each fail logic_bench, and a dummy left on its neighbour's drain in the layout fails LVS.

`make crossings` ran from 23:33 UTC on 2026-12-25 (doc/crossings.md): every block bench converged
at the five crossings, and 42 of the 45 sweep runs there, all but vcm 2.4 at ss_3v0_m40_bcs and
fs_3v0_85.

![Eye of both outputs](doc/eye.png)

The eye is from the prbs bench at tt_3v3_27 and vcm 1.2 V, and the trim plot from the code sweeps
of `make plots`; the datasheet names both runs.

![|VOD| and VOCM against trim code](doc/trim.png)

![rx_core layout](doc/rx_core.png)

The layout is rx_core as `layout/rx_core.py` draws it, 121.8 × 83.5 µm, with common-centroid
input pairs and interdigitated diodes, selector mirrors and stage-1 devices with dummies.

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
- The fail-safe detects open lines with 2 pF a pin in up to 841 ns (ss_3v0_85, vcm 0.2, CI run named under Results) against 1 µs, so the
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
- The real-number model's fitted sleep current is slightly negative at three corners, and its
  fail-safe delays are fitted from large steps across the thresholds (doc/model.md).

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
(the macro). `make build` maps `rtl/enarep_ctrl.sv` onto the kit's standard cells with Yosys, and
`spice/gates_to_spice.py` types the gate netlist out as SPICE (51 cells, 712 transistors).

`spice/enarep.sp` holds `enarep`, with the whole gate netlist as a user's top level has it, and
`enarep_normal`, with only the nine cells that act with TM low, which the logic bench proves equal
to the whole netlist in normal mode (doc/logic.md) and which the long normal-mode benches use.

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
up to VDD through 170 kΩ of rppd and compares their common mode with V_T = VDD − I·R, from 16 µA
of a 20 µA bias line that carries nothing in sleep, so V_T starts at VDD after every wake. A PMOS
pair switches the threshold resistor's tap once fs_h rises, which sets about 45 mV of
hysteresis. fs_h forces both predrivers to data state 1, and ls_down carries it to the FAILSAFE
pin; the logic is not involved. The design follows the pull-up fail-safe of "1-Gb/s CMOS
Low-Voltage Differential Signaling Receiver and Fail-Safe Circuit for Display Applications"
(section 2.2). The failsafe bench opens the lines of a far-end source running PRBS7 for 1.05 µs
and reconnects them with the pattern running, and the datasheet's section Open-line fail-safe
gives the figures and the integration notes.

## Trim procedure

The production trim runs on the tester, with the search in enarep_ctrl:

1. Hold the macro in tester mode (TM high) with static data in state 1 and CLK at 50 MHz. The
   logic keeps the macro awake and starts from code 1000.
2. Drive CMP high while |VOD| of output A is above 350 mV. For each bit from the MSB down the
   logic sets the bit, waits, samples CMP and clears the bit if CMP is high.
3. After DONE rises, read TRIM_OUT[3:0]. The host stores the code and drives it on TRIM_IN[3:0]
   before TM falls.

The trim bench runs this search on the logic's gate netlist at 3.3 V and 27 C on each corner's
process, then holds the code at the corner's own supplies and temperature and reads codes 0, 8
and 15 for the step and the spans (`measure/trim.py`).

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

`make build` extracts rx_core with `signoff extract` and merges the parallel fingers that Magic
writes one by one (`layout/merge_fingers.py`), and every bench that holds rx_core simulates that
netlist. The kit's KLayout deck, which signoff runs, holds LU.b and the wide-metal spacing rules.

### Bench conventions

Every bench of the sign-off and crossings configurations and of the model bench runs exactly
`.options method=gear rshunt=1e12` (1 TΩ from every node to ground) on ngspice's default solver,
with at most a maximum step of its own, and drives the host pins with the models in
`benches/host.inc`: each logic input from a source with real edges through 1 kΩ and 0.5 pF, and
IBIAS from 20 µA with 10 MΩ and 1 pF. The trim bench, which models production, drives its pins
through the tester's 50 Ω channels. No deck sets a nodeset or an .ic line, and a latch state that
a bench needs is reached by the pin sequence that sets it in use. `python3 -m tests.bench_options`
(run by `make test`) reads every deck, fails on any other option, and prints each exception: the
decks that sweep the receiver's trip points (hyst, rx_hyst, the model's rx_trip) keep reltol
1e-4 with a 1 ns step, because the receiver's stage-1 latch stops ngspice at the trip at the
default tolerance (doc/failures.md).

`.ci/run` installs what it uses and calls `make test`. Five more targets are run by hand, and
their results are recorded in the files named:

```
make crossings                           # block benches and the sweep at the crossings, the macro at two (doc/crossings.md)
make powerup-slow                        # powerup with 1 ms ramps at ss_3v0_m40 (doc/failures.md)
make dev BENCH=rx_tran CORNER=ss_3v0_85  # one block deck from benches/dev at one corner
make plots                               # the datasheet's plots in doc/, with the code sweeps (installs matplotlib)
make datasheet RUN_NAME="..."            # doc/datasheet.md from build/signoff and build/plots
```
