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
 INP/INN ─► rx_core ─┬─ N pair ─┐
                     └─ P pair ─┴► max-current selectors ► diode loads
                                   ► hysteresis comparator ► rx_out, rx_outb
                                        ├─► drv A: drv_predrv ► drv_core ► OAP/OAN
                                        │          cmfb_amp ◄── rppd sense, vref
                                        └─► drv B (same) ► OBP/OBN
 cmref ── vref 1.20 V ──► cmfb_amp of each driver
```

## Results

Every row below comes from one run of `bash .ci/run` (`make test`) in a fresh clone of commit
83141ea, started at 09:01 UTC on 2026-12-25. It ended SIGNOFF OPEN for enarep and SIGNOFF PASS for
rx_core, and its spec table is the same to the digit as that of the run of fb5fa0a at 08:47 UTC.
rx_core is drawn, so every bench that
holds it runs its extracted netlist (Magic's capacitance, parallel fingers merged), with every other block on its
schematic. "Source" says which. "Worst" is the figure nearest its limit over every corner, common
mode, load and mismatch sample that the row runs, "where" is the run that gave it, and "margin" is
its distance to the limit. What is not built yet, and the open cmref convergence, stand in
`signoff/pending`.

| row | limit | worst | where | margin | source | status |
|---|---|---|---|---|---|---|
| repeat_tt: PRBS7 at 400 Mb/s, tt | 0 errors | 0 | tt_3v3_27, vcm 1.2 | | extracted rx_core | met |
| prbs400: PRBS7 at 400 Mb/s, vcm 0.2, 1.2, 2.4 | 0 errors | 0 | all 15 runs | | extracted rx_core | met |
| prbs622: PRBS7 at 622 Mb/s, tt (stretch) | 0 errors | 0 | all 3 runs | | extracted rx_core | met |
| tpd: propagation delay (stretch) | ≤ 3.5 ns | 2.675 ns | ss_3v0_85, vcm 0.2 | 0.83 ns | extracted rx_core | met |
| idd_400: supply current, tt | ≤ 20 mA | 10.82 mA | tt_3v3_27, vcm 1.2 | 9.2 mA | extracted rx_core | met |
| vod_trimmed: \|VOD\| at the held code | 300 to 400 mV | 336.1 mV | ss_3v0_85 | 36.1 mV | extracted rx_core | met |
| vocm: common mode at the held code | 1.14 to 1.26 V | 1.1953 V | ff_3v6_85 | 55 mV | extracted rx_core | met |
| trim_lsb | 10 to 14 mV | 13.16 mV | ff_3v6_m40 | 0.84 mV | extracted rx_core | met |
| trim_span_up | ≥ 25 % | 25.67 % | ss_3v0_m40 | 0.67 % | extracted rx_core | met |
| trim_span_down | ≥ 25 % | 29.22 % | ss_3v0_m40 | 4.2 % | extracted rx_core | met |
| vod_code8: untrimmed \|VOD\| at code 8 | none | 347.1 to 355.6 mV | all corners | | extracted rx_core | measured |
| cmfb_pm: CMFB phase margin, 2 and 10 pF | ≥ 50° | 55.7° | ff_3v6_85, 2 pF | 5.7° | schematic | met |
| wakeup | ≤ 200 ns | 144.5 ns | ss_3v0_m40 | 55.5 ns | extracted rx_core | met |
| ipd: power-down current | ≤ 2 µA | 0.038 µA | ff_3v6_85 | 1.96 µA | extracted rx_core | met |
| startup: either supply order, 1 µs ramps | 0 errors | 0 | all 10 runs | | extracted rx_core | met |
| hysteresis, 10 mismatch samples | 15 to 45 mV | 39.8 mV | ss_3v0_85, vcm 2.4, sample 6 | 5.2 mV | extracted rx_core | met |
| model_tpd | ≤ 15 % | | | | | not in that run, see Real-number model |
| logic_bench, logic_reset | 0 | | | | | pending: no logic yet |
| flow_drc, flow_antenna, flow setup and hold slack | 0 violations, slack ≥ 0 | | | | | pending: no logic yet |
| vocm_code0 (own) | 1.14 to 1.26 V | 1.1941 V | ff_3v6_85 | 54 mV | extracted rx_core | met |
| vocm_code15 (own) | 1.14 to 1.26 V | 1.1953 V | ss_3v0_85 | 55 mV | extracted rx_core | met |
| vocm_mismatch (own), 10 samples | 1.14 to 1.26 V | 1.1483 V | ff_3v6_85, sample 5 | 8.3 mV | schematic | met |
| vocm_3sigma (own), 30 samples, mean ± 3σ | 1.14 to 1.26 V | 1.1584 V | tt_3v3_27 | 18 mV | schematic | met |
| offset_3sigma (own), 30 samples, mean ± 3σ | ±30 mV | 22.7 mV | tt_3v3_27, vcm 0.2 | 7.3 mV | extracted rx_core | met |
| hyst_3sigma (own), 30 samples, mean ± 3σ | 15 to 45 mV | 18.7 mV | ff_3v6_85, vcm 2.4 | 3.7 mV | extracted rx_core | met |
| vddl_off_idd (own): VDDL at 0 V for 1 ms | ≤ 2 µA | 0.018 µA | ff_3v6_85 | 1.98 µA | extracted rx_core | met |
| vddl_off_hiz (own): output current, VDDL at 0 V | ≤ 1 µA | 0.0007 µA | ff_3v6_85 | 1.0 µA | extracted rx_core | met |
| rx_core: hysteresis_alone, vcm 0.2, 1.2, 2.4 | 15 to 45 mV | 35.8 mV | ss_3v0_85, vcm 2.4 | 9.2 mV | extracted rx_core | met |

rx_core alone (`signoff run signoff/rx_core.toml` in the same CI run) passes DRC with zero errors
and LVS, and its area is 10,167 µm². The planted faults are caught: the CMFB sink drawn ten times
too wide fails cmfb_pm, and a dummy left on its neighbour's drain in the layout fails LVS.

That CI run took 12.0 minutes of wall time on 8 cores and 92 CPU-minutes (`make test`: 719 s wall,
5484 s user and 29 s system), with the longest single simulation the prbs bench at ss_3v0_m40 and
vcm 2.4 (94 s). The powerup bench with 1 ms ramps (`make powerup-slow`) ran at ss_3v0_m40 at
08:48 UTC. With VDDL first it repeated PRBS7 with no error, and with VDD first ngspice
stopped in cmref's PNP at 1.78 ms, which is listed as open.

![Eye of both outputs](doc/eye.png)

The eye above is from the prbs bench at tt_3v3_27 and vcm 1.2 V in the CI run named above, and the
plot below from its trim runs (both written by `make plots`).

![|VOD| and VOCM against trim code](doc/trim.png)

![rx_core layout](doc/rx_core.png)

The layout above is rx_core as `layout/rx_core.py` draws it, 121.8 × 83.5 µm. The input pairs are
common-centroid, the diodes, selector mirrors and stage-1 devices are interdigitated with dummies at
the ends of each group, and the signal path sits in one N row and one mirrored P row whose wiring
channels face each other.

## Known weaknesses

These do not fail a row today, and each is described with its cause in doc/failures.md.

- cmref's substrate PNP stops ngspice at some operating points and transitions. Three benches
  carry solver settings for it (wake and trim with 100 GOhm shunts to ground, vddl_off at
  reltol 1e-5 and trtol 1). At three crossings a bench found no operating point
  (doc/crossings.md), and the 1 ms power-up stopped with VDD first. That is listed in
  `signoff/pending`.
- Extracted, rx_core takes 1.85 ns from the pins to OUT at ss_3v0_85 against its 1.8 ns budget
  (benches/dev/rx_tran.sp, 07:11 UTC run), after the wiring was cut by a third.
- cmref settles in 103 to 121 ns alone against its 80 ns budget and draws about 130 µA against
  0.1 mA (benches/dev/cmref_wake.sp at the locked corners and at the crossings). The wakeup row
  holds the whole chain with 55 ns of margin.
- vocm_mismatch keeps 8 mV of margin at ff_3v6_85. Most of that spread now comes from the driver
  (VOCM less VREF has a sigma of 10.6 to 15.6 mV, benches/dev/drv_vocm_diag.sp).
- hyst_3sigma keeps 3.7 mV of margin at ff_3v6_85 and vcm 2.4.
- The predriver takes 0.59 mA at tt_3v3_27 against its 0.5 mA budget (benches/dev/drv_predrv.sp).

## Ports

| pin | direction | levels | notes |
|---|---|---|---|
| VDD, VDDL, VSS | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V | one ground, tied to the substrate |
| INP, INN | input | VCM 0.2 to 2.4 V, \|VID\| at least 100 mV | gates only, no on-chip termination |
| OAP, OAN, OBP, OBN | output | \|VOD\| 300 to 400 mV into 100 Ω, VOCM 1.2 V ± 60 mV | high impedance in sleep |
| IBIAS | input | 20 µA into the pin | shunted to VSS in sleep |
| PD | input | VDDL logic | 1 = sleep; the macro also sleeps whenever VDDL is absent |
| TRIM[3:0] | input | VDDL logic | driver current code, 8 is mid-scale |

## Cells

Leaf cells are xschem schematics in `xschem/`, netlisted by the Makefile into `build/netlist/`.
The two levels above them are hand-written SPICE: `spice/drv.sp` (one driver) and `spice/enarep.sp`
(the macro).

| cell | contents |
|---|---|
| bias | IBIAS diode and cascoded 20 µA sinks to every block, with a wake boost after pd_h falls (not on cmref's line) |
| cmref | bandgap-referenced 1.20 V common-mode target with its amplifier and start-up path |
| ls_up | VDDL inverter on sg13_lv and an hv cross-coupled shifter, latched at the rails without VDDL (trim bits) |
| ls_pd | the PD shifter: ls_up with a weak pull-up toward sleep, gated by cmref's bias line so that it draws about 7 nA while awake and nothing asleep |
| rx_core | complementary pairs, max-current selectors, hysteresis comparator, output inverters; drawn by `layout/rx_core.py` |
| drv_predrv | gate drives of the four bridge switches, every switch off in sleep |
| drv_core | H-bridge, cascoded top PMOS and bottom NMOS trim DACs from one reference, CMFB sink, rppd sense legs with MIM capacitors |
| cmfb_amp | error amplifier between the sense midpoint and vref, driving the CMFB sink |

The trim DAC adds equal units, so |VOD| = I_u·(19 + code)·(100 Ω ∥ 20 kΩ) with I_u about 130 µA.
Code 8 gives about 350 mV and the code range covers 350 mV ± 25 %.

## Trim procedure

TRIM[3:0] is a plain input today. The production trim runs on the tester:

1. Hold the macro awake with static data and code 1000.
2. For each bit from the MSB down, set the bit, let the output settle, compare the mean |VOD| of
   output A with 350 mV, and clear the bit if |VOD| is above it.
3. After the fourth step the code is final. The host stores it and drives it on TRIM[3:0].

The trim bench does what production does, in one deck. At 3.3 V, VDDL 1.2 V and 27 C on the
corner's process it steps the code table with both data states at each code and runs this search
in the deck's control block. It then holds the found code at the corner's own supplies and
temperature, reads it there, and reads codes 0, 8 and 15 for the step and the spans. The run log
shows both temperatures. `measure/trim.py` writes the stimulus, repeats the search on the table
and fails the run if the deck held another code.

## Control logic (not built yet)

The control logic, enarep_ctrl in SystemVerilog on VDDL, will drive PD and TRIM itself. It adds the
inputs CLK, RST_N, TM, CMP, TRIM_IN[3:0] and SLEEP, and the outputs DONE and TRIM_OUT[3:0].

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

In normal mode the logic passes TRIM_IN and SLEEP through. In tester mode it keeps the macro awake
and runs the four-step search above, sampling CMP through a two-flop synchroniser after a settle
count of CLK. It then holds the code and raises DONE. The tester reads TRIM_OUT after DONE, and the
host stores that code and drives it on TRIM_IN before TM falls, since normal mode uses TRIM_IN.

CLK is gated by TM ahead of the clock tree, so the flops do not toggle in normal mode and a host
clock left running in sleep draws no dynamic current. The power-down row will count the logic's
transistor-level current at ff_3v6_85 with CLK running.

## Real-number model

`model/enarep.sv` holds two modules. enarep_analog is the macro without its logic: real pins in
volts and amperes, PD and TRIM[3:0], and the supply current as an output. enarep wraps it with
enarep_ctrl and has the pins of the transistor macro with its logic. The model is written for Icarus
(`iverilog -g2012`) and reads its parameters from the file named by `+enarep_params=FILE`.

It holds the receiver's delay against common mode and input amplitude, its trip points, |VOD|
against code and bias current (|VOD| = I_u·(19 + code)·R, with the unit and the 19 fitted), VOCM,
the output time constant, the wake time after PD falls and the supply current awake and asleep. The
equations, the fitted values and the records run on the model are in doc/model.md.

The model bench fits it at a corner in one run. It simulates rx_core alone at five common modes and
two amplitudes, one driver with bias and cmref at codes 0, 8 and 15 and at three bias currents, and
the driver path from sleep through wake-up, all through the corner's header. It writes `params.txt`
in its run folder, runs the model in Icarus on the first 32 bits of the prbs bench's PRBS7 at 0.2,
1.2 and 2.4 V, and compares the delay of every edge on both outputs with a whole-chain transistor
run of its own. model_tpd holds the worst error to 15 %. One run takes 134 CPU-s at ss_3v0_m40, the
slowest corner. `model/params/tt_3v3_27.txt` is the fit at tt_3v3_27, kept for the logic testbench.
The model bench needs Icarus (iverilog and vvp) on the PATH.

```
signoff sim signoff/enarep.toml model --corner tt_3v3_27   # one fit and comparison
make model-fit                                             # all five corners into build/model/fit
make model-params                                          # copies the fit at tt_3v3_27 into model/params
make model-records                                         # PRBS15, trim and hysteresis records on those fits
```

## Building and checking

The project needs ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, python3 with NumPy, pytest
and the `signoff` command. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list in `signoff/pending`.

```
make          # netlists, stimuli, then the prbs bench at tt_3v3_27 (errors, supply current, delay)
make test     # everything from source, the measurement tests, then signoff run on each configuration
```

rx_core is drawn by `layout/rx_core.py`. Magic writes every finger of its layout as a transistor
of its own, so `make build` extracts it with `signoff extract` and merges the parallel fingers
with `layout/merge_fingers.py` (309 transistors into 71). Every bench that holds rx_core
simulates that netlist, `build/layout/rx_core_merged.spice`, through the `extracted` key of both
configurations. DRC and LVS still run on the GDS, and signoff matches the merged netlist against
the schematic as well.

signoff's drc step runs the kit's KLayout deck on rx_core, which holds the latch-up rule LU.b and
the wide-metal spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.b and TM2.bR (read in
the drc logs front.log and back.log of `signoff run signoff/rx_core.toml`). The project writes no
second check of them.

`.ci/run` installs what it uses and calls `make test`. Four more targets are run by hand, and
their results are recorded in the files named:

```
make crossings                           # block benches at the crossings, prbs and trim at two (doc/crossings.md)
make powerup-slow                        # powerup with 10 us ramps at ss_3v0_m40 (doc/failures.md)
make dev BENCH=rx_tran CORNER=ss_3v0_85  # one block deck from benches/dev at one corner
make plots                               # doc/trim.png and doc/eye.png (installs matplotlib)
```

| folder | contents |
|---|---|
| xschem | leaf cells |
| spice | driver and macro levels |
| benches | ngspice decks, one for each bench of the specification's rows |
| benches/dev | block decks run while designing (delay, wake of one block, sweeps) |
| measure | PRBS7 writer, bit-error counter, trim search and wake timer used by the benches |
| layout | rx_core drawing script and the finger merge of its extraction |
| model | real-number model, its testbench, fit and records, and the fit at tt_3v3_27 |
| benches/model | block and whole-chain decks of the model bench |
| tests | tests of `measure`, of the model and its fit, and of the finger merge, with their inputs in tests/cases |
| signoff | configuration, the locked limits, the pending list |
| crossings | configuration of the crossing corners |
| doc | design review, failures, crossings, real-number model |
