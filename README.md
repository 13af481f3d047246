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

Each is described with its cause in doc/failures.md, and the first two stand in `signoff/pending`.

- ngspice finds no operating point in a few runs of the whole macro, with "trouble" named in
  cmref's substrate PNP, and the run that fails moves with small changes of the circuit or the
  stimulus. dyncm at tt_3v3_27 is unmeasured for that reason, and benches/dev/drv_predrv.sp stops
  at the crossing ss_3v0_m40_bcs. Taking blocks out has pointed at cmref, the CMFB amplifiers,
  the predrivers and the fail-safe cell in different runs, and no single device was found.
- Three benches need more than the common solver setting. The wake bench's sleep operating point
  needs 100 GΩ shunts and converges without the CMFB amplifiers, vddl_off needs reltol 1e-5 and
  trtol 1 while the gate netlist loses VDDL, and the trim bench's tester-mode operating point at
  ss_3v0_m40 converges only with its logic pins driven straight.
- The fail-safe detects open lines with 2 pF a pin in at most 841 ns (ss_3v0_85, vcm 0.2, CI run named under Results) against 1 µs, so the
  wiring and pads of the assembled macro have about 159 ns to spend. With 0.5 pF a pin it takes
  284 ns at ss_3v0_85, where the reference receiver gives 80 ns. The pins rise toward VDD with
  τ = R_pu·C_pin, and V_T lies within 0.45 V of VDD, near the end of that rise, so detection takes
  about two time constants of the 170 kΩ pull-ups. The whole fail-safe draws 65.1 µA awake at
  ff_3v6_m40 against 70 µA (benches/dev/fs_detect.sp, 15:00 UTC, schematic).
- ipd is 0.523 µA at ff_3v6_85 with CLK running at 50 MHz, against 2 µA (pd bench, `signoff sim`
  at 16:06 UTC on 2026-12-25, extracted rx_core and the whole logic). 0.506 µA of it flows from
  VDDL into the logic's leakage and the shifters' inputs, against 0.3 µA budgeted for the logic.
- The trim bench is the longest run of CI (226 s at ss_3v0_m40 in the CI run named under
  Results), since every clock edge of the search at the transistor level costs about 1.6 CPU-s.
- Extracted, rx_core takes 1.85 ns from the pins to OUT at ss_3v0_85 against its 1.8 ns budget
  (benches/dev/rx_tran.sp, 07:11 UTC run), after the wiring was cut by a third.
- cmref settles in 103 to 123 ns alone against its 80 ns budget and draws about 130 µA against
  0.1 mA (benches/dev/cmref_wake.sp at the locked corners and at the crossings).
- vocm_mismatch keeps about 8 mV of margin at ff_3v6_85. Most of that spread comes from the
  driver (VOCM less VREF has a sigma of 10.6 to 15.6 mV, benches/dev/drv_vocm_diag.sp).
- The predriver takes 0.59 mA at tt_3v3_27 against its 0.5 mA budget (benches/dev/drv_predrv.sp).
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

`spice/enarep.sp` holds two versions of the macro. `enarep` has the whole gate netlist and is
used where the logic acts: the trim search in tester mode, the power-down current with CLK
running, and the loss of VDDL. In normal mode TM low holds every flop in reset, so `enarep_normal`
keeps only the nine output cells between the pins and the shifters, with one tie cell at the
flops' reset level (`gates_to_spice.py --normal-mode`). The prbs, wake, powerup and dyncm benches
and the model's whole-chain run use it, since the whole netlist would nearly treble their run
time.

The logic bench proves with Yosys that the two netlists agree in normal mode. With TM low, every
output of `build/netlist/enarep_ctrl_normal.spice` equals the same output of
`build/netlist/enarep_ctrl.spice` for every input and every state of the flops and the clock
gate, whatever their reset did. The proof is on logic levels, so the leakage and pin loads of the
cells left out are missing from the benches that run `enarep_normal`.

| cell | contents |
|---|---|
| bias | IBIAS diode and cascoded 20 µA sinks to every block, with a wake boost after pd_h falls (not on the lines of cmref and the fail-safe); in sleep the host current stays in the diode and only the mirror gate line is grounded |
| cmref | bandgap-referenced 1.20 V common-mode target with its amplifier and start-up path |
| ls_up | VDDL inverter on sg13_lv and an hv cross-coupled shifter, latched at the rails without VDDL (trim bits) |
| ls_pd | the PD shifter: ls_up with a weak pull-up toward sleep, gated by cmref's bias line so that it draws about 7 nA while awake and nothing asleep |
| rx_core | complementary pairs, max-current selectors, hysteresis comparator, output inverters; drawn by `layout/rx_core.py` |
| drv_predrv | gate drives of the four bridge switches, every switch off in sleep, the bridge held in state 1 while FS_H is high |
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

The failsafe bench drives the whole macro (`enarep_normal`) as a board does. A far-end source
runs PRBS7 at 400 Mb/s through 50 Ω a side into 100 Ω across the pins and 2 pF a pin, so the pins
see 100 mV of VID. A switch in each line stands for the cable. It opens after 23 bits for 1.05 µs
and closes again with the pattern running. `measure/failsafe.py` reads the record and gives the
detection time (from the opening to the point after which FAILSAFE is high and both outputs stay
in state 1 with \|VOD\| of at least 250 mV), the release time, and the bit errors of both
outputs from 100 ns after reconnection, where a bit with FAILSAFE high also counts as an error.
The prbs and wake benches count FAILSAFE rising through their runs. fs_threshold holds the
fail-safe cell with the bias cell and ramps the common mode of the pins, tied through 100 Ω, from
2.3 V to VDD and back.

| row | limit | worst | where | source |
|---|---|---|---|---|
| fs_detect: open lines, 2 pF a pin, vcm 0.2 and 2.4 | ≤ 1000 ns | 841 ns at ss_3v0_85, vcm 0.2 (214 to 482 ns from vcm 2.4) | all 10 runs | extracted rx_core, normal-mode logic |
| fs_release: errors from 100 ns after reconnection | 0 | 0 | all 10 runs | extracted rx_core, normal-mode logic |
| fs_connected: FAILSAFE rises before the lines open | 0 | 0 | all 10 runs | extracted rx_core, normal-mode logic |
| fs_asserts_prbs, fs_asserts_wake: FAILSAFE rises | 0 | 0 | all 15 prbs and 5 wake runs | extracted rx_core, normal-mode logic |
| fs_detect_fast: 0.5 pF a pin (stretch) | none | 284 ns | ss_3v0_85, vcm 0.2 | extracted rx_core, normal-mode logic |
| fs_vt: rising threshold | ≥ 2.55 V | 2.585 V | ss_3v0_85 | schematic |
| fs_vt_margin: VDD − 0.3 V − V_T | ≥ 0 | 40 mV | ff_3v6_m40 | schematic |
| fs_hyst | 20 to 60 mV | 41.5 to 49.9 mV | all corners | schematic |
| fs_vt_3sigma, 30 samples | ≥ 2.55 V | 2.900 V | tt_3v3_27 | schematic |
| fs_vt_margin_3sigma, 30 samples | ≥ 0 | 53 mV | tt_3v3_27 | schematic |

The table is from the CI run named under Results. The pull-ups source at most 22.5 µA a pin with
the pins at 0.2 V (ff_3v6_m40), and the whole fail-safe draws at most 65.1 µA awake
(benches/dev/fs_detect.sp, 15:00 UTC, schematic). The force adds at most 15 ps to the predriver's
gate delays at ss_3v0_85 (benches/dev/drv_predrv.sp, 14:31 UTC before and 14:43 UTC after). The
planted fault fs_split_ratio, the splitter's diode drawn at the width of the tail device, moves
V_T so that fs_vt_margin fails at every corner, down to −94 mV at ff_3v6_m40 (fs_threshold on a
copy, 15:11 UTC).

## Trim procedure

The production trim runs on the tester, with the search in enarep_ctrl:

1. Hold the macro in tester mode (TM high) with static data in state 1 and CLK at 50 MHz. The
   logic keeps the macro awake and starts from code 1000.
2. Drive CMP high while |VOD| of output A is above 350 mV. For each bit from the MSB down the
   logic sets the bit, waits, samples CMP and clears the bit if CMP is high.
3. After DONE rises, read TRIM_OUT[3:0]. The host stores the code and drives it on TRIM_IN[3:0]
   before TM falls.

The trim bench does what production does, in one deck. At 3.3 V, VDDL 1.2 V and 27 C on the
corner's process, the logic's gate netlist runs the search in tester mode, with CMP from a
comparator in the bench. The deck reads the code on TRIM_OUT after DONE, holds it on TRIM_IN in
normal mode at the corner's own supplies and temperature, reads it there, and then reads codes 0,
8 and 15 for the step and the spans. The run log shows both temperatures. `measure/trim.py`
writes the stimulus, rebuilds each of the logic's four steps from TRIM_OUT and |VOD|, and fails
the run if a step went against its |VOD| by more than 2 mV or the deck held another code.

## Control logic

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
DONE is low. In tester mode PD is held low and the logic runs the production search of the trim
procedure above. It starts from code 1000, and each step sets its trial bit, waits the settle
count, takes CMP through a two-flop synchroniser and clears the bit if CMP is 1. After the fourth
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

### Logic testbench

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

### Normal-mode proof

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

### Flow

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

### Logic results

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
flow rows from the flow bench at 16:04 UTC (72 s), and the CI run of 9b1290a named under Results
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

## Real-number model

`model/enarep.sv` holds two modules. enarep_analog is the macro without its logic: real pins in
volts and amperes, PD and TRIM[3:0], and the supply current as an output. enarep wraps it with
enarep_ctrl and has the pins of the transistor macro with its logic. The model is written for Icarus
(`iverilog -g2012`) and reads its parameters from the file named by `+enarep_params=FILE`.

It holds the receiver's delay against common mode and input amplitude, its trip points, |VOD|
against code and bias current (|VOD| = I_u·(19 + code)·R, with the unit and the 19 fitted), VOCM,
the output time constant, the wake time after PD falls, the supply current awake and asleep, and the
open-line fail-safe (pull-up currents, threshold with hysteresis, FAILSAFE and the force to data
state 1 after fitted delays). The equations, the fitted values and the records run on the model are
in doc/model.md.

The model bench fits it at a corner in one run. It simulates rx_core alone at five common modes and
two amplitudes, one driver with bias and cmref at codes 0, 8 and 15 and at three bias currents, the
driver path from sleep through wake-up, and the fail-safe with the bias cell on a slow common-mode
ramp and two steps, all through the corner's header. It writes `params.txt`
in its run folder, runs the model in Icarus on the first 32 bits of the prbs bench's PRBS7 at 0.2,
1.2 and 2.4 V, and compares the delay of every edge on both outputs with a whole-chain transistor
run of its own. model_tpd holds the worst error to 15 %. In the CI run of 9b1290a the worst error
was 4.80 % at ff_3v6_85. `model/params/tt_3v3_27.txt` is
the fit at tt_3v3_27, kept for the logic testbench.

The own row model_vod_step holds the fitted |VOD| step of one code (`vod_unit_mv`) to the
specification's 10 to 14 mV at every corner, so a fault in the trim DAC moves a figure of the model
as well as the transistor row dac_step. The row reads a second bench, model_fit, which runs the
same fit without the whole-chain runs (`python3 -m model.fit --fit-only`), because the chain's
operating point is the fragile part of the model bench and a planted fault reruns the bench at
every corner. The planted fault dac_copied_unit names model_vod_step, and a second entry of the
same patch names dac_step. With the patch the model bench fitted steps of 14.22 to 14.50 mV at
four corners and stopped in the chain run at ff_3v6_m40 (faults of the CI run of 5e5623a, 17:22
UTC, extracted rx_core and every other block on its schematic), which is why the row moved to the
fit-only bench. The clean fits before the fail-safe gave 12.88 to 13.16 mV (model bench, 14:34 to
14:46 UTC).

The model bench needs Icarus (iverilog and vvp) on the PATH.

```
signoff sim signoff/enarep.toml model --corner tt_3v3_27   # one fit and comparison
make model-fit                                             # all five corners into build/model/fit
make model-params                                          # copies the fit at tt_3v3_27 into model/params
make model-records                                         # PRBS15, trim and hysteresis records on those fits
```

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

rx_core is drawn by `layout/rx_core.py`. Magic writes every finger of its layout as a transistor
of its own, so `make build` extracts it with `signoff extract` and merges the parallel fingers
with `layout/merge_fingers.py` (309 transistors into 71). Every bench that holds rx_core
simulates that netlist, `build/layout/rx_core_merged.spice`, through the `extracted` key of both
configurations. DRC and LVS still run on the GDS, and signoff matches the merged netlist against
the schematic as well.

### Bench conventions

Every bench that holds a driver or the macro runs `.options method=gear rshunt=1e12`, which puts
1 TΩ from every node to ground, a picoampere per volt. The host pins are driven as a host drives
them, with the models in `benches/host.inc`. Each logic input (CLK, RST_N, TM, CMP, SLEEP,
TRIM_IN[3:0], and PD where a driver deck stands in for the logic) comes from a source with real
edges through 1 kΩ, with 0.5 pF on the pin. IBIAS comes from a 20 µA source with 10 MΩ in
parallel and 1 pF on the pin. A top-level simulation of the macro needs the same setting and pin
models. Three benches still differ, each for a reason given in doc/failures.md and listed in
`signoff/pending`: wake keeps 100 GΩ shunts, vddl_off keeps reltol 1e-5 and trtol 1, and trim
drives its logic pins without the source resistance. The trim bench's tester comparator has 2 mV
of hysteresis, as a tester's has, so that CMP never rests between levels. The hysteresis benches,
which hold rx_core with the predrivers as its load but no driver, keep trtol 1 and abstol 10 pA
from their own failure notes.

signoff's drc step runs the kit's KLayout deck on rx_core, which holds the latch-up rule LU.b and
the wide-metal spacing rules M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.b and TM2.bR (read in
the drc logs front.log and back.log of `signoff run signoff/rx_core.toml`). The project writes no
second check of them.

`.ci/run` installs what it uses and calls `make test`. Five more targets are run by hand, and
their results are recorded in the files named:

```
make crossings                           # block benches at the crossings, prbs and trim at two (doc/crossings.md)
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
