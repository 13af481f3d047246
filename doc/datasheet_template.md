# enarep datasheet

{{header}}

enarep is a hard LVDS one-to-two repeater macro on IHP SG13G2. One receiver takes 400 Mb/s LVDS
at 0.2 to 2.4 V common mode and feeds two current-steering H-bridge drivers. Each driver is
trimmed by a 4-bit code and holds its output common mode at 1.2 V with its own CMFB loop. The
analog part runs on sg13_hv devices from a 3.0 to 3.6 V supply. A 1.2 V supply (VDDL) feeds the
control inputs, and the macro sleeps between bursts.

## Features

- One receiver, two drivers, each into 100 Ω with \|VOD\| trimmed to 300 to 400 mV
- Input common mode from 0.2 to 2.4 V, with complementary NMOS and PMOS input pairs and
  max-current selection, so the gain stays even across the crossover
- Receiver hysteresis of about 30 mV from positive feedback in the first comparator stage
- Output common mode of 1.2 V held by a CMFB loop in each driver, with a bandgap-referenced target
- 4-bit trim of about 13 mV a step, covering ±25 % around 350 mV
- Production trim by an on-chip four-step binary search in tester mode, with a compare bit from
  the tester
- Power-down below 2 µA from VDD and VDDL while the host keeps 20 µA into IBIAS, and a valid
  output within 200 ns of wake-up
- Open-line fail-safe: pull-ups on the inputs, a FAILSAFE flag and both outputs held in state 1
  while the far-end driver is absent

## Block diagram

```
 VDDL                                         VDD (sg13_hv)
 CLK, RST_N, TM, CMP, SLEEP, TRIM_IN[3:0]
   ─► enarep_ctrl ─┬─ pd ──────► ls_pd ── pd_h ──► bias, cmref, rx_core, drv A, drv B   (1 = sleep)
                   ├─ trim[3:0] ► ls_up ×4 ── trim_h[3:0] ──────────► DACs of drv A and drv B
                   └─► DONE, TRIM_OUT[3:0]
                           IBIAS ─► bias ─► rx_core tail, DAC references, cmfb_amp, cmref
 INP/INN ─┬─► rx_core ─┬─ N pair ─┐
          │            └─ P pair ─┴► max-current selectors ► diode loads
          │                          ► hysteresis comparator ► rx_out, rx_outb
          │                               ├─► drv A: drv_predrv ► drv_core ► OAP/OAN
          │                               │          cmfb_amp ◄── rppd sense, vref
          │                               └─► drv B (same) ► OBP/OBN
          └─► failsafe: pull-ups, common mode against VDD − I·R ── fs_h ─┬─► both predrivers (force state 1)
                                                                    └─► ls_down ─► FAILSAFE
 cmref ── vref 1.20 V ──► cmfb_amp of each driver
```

## Pins

{{pins}}

## Operating conditions

{{conditions}}

The supply and temperature ranges are those of the five sign-off corners. Slow corners use
worst-case passives and fast corners best-case ones. The inputs are driven through 50 Ω per side
with 300 ps edges and no termination on the chip.

The host must drive 20 µA into IBIAS, where it flows to VSS through a stacked NMOS diode in the
bias cell, in sleep too. The diode keeps the pin and its capacitance charged, so the bias lines
wake without waiting for the host current to recharge the pin. With the trimmed code the pin sits at {{ibias_pin}} over the corners, and the host's
source must hold its current there.

Every driver current, and so \|VOD\| at a given code, scales with IBIAS, and the trim takes up
the error. We take ±25 % as the tolerance of IBIAS. The code sweeps below run the whole macro at
each corner's own supplies and temperature with 15, 20 and 25 µA into IBIAS (run
{{run dev:trim_sweep trim_sweep.txt}}). The search on each sweep still ends inside 300 to 400 mV,
and VOCM stays inside 1.2 V ± 60 mV at every code. Each column gives the range over the five
corners, for output A in data state 1, as the tester compares it. Every other figure in this datasheet was
simulated at 20 µA exactly.

{{bias_table}}

## Electrical characteristics

Each value below comes from the run named in its last column. Min and max are taken over every
corner, common mode, load and mismatch sample that the line covers, and typ is the median at
tt_3v3_27. A spread line gives the mean less and plus three sigma as min and max, and their mean
as typ. The source column says whether the figure comes from the schematic, from the extracted
layout of rx_core with the other blocks on their schematics, or from the model. rx_core is the
only drawn block.

{{runs}}

{{verdict}}

### Receiver

{{table hysteresis/vcm? hyst_3sigma/vcm hysteresis_alone/vcm offset_3sigma tpd/vcm}}

In the run named here, one of the 150 runs of the hysteresis row with mismatch (sample 8 at
ff_3v6_m40, vcm 0.2) stopped in ngspice, so the row holds no value of its own. The other 149 runs
gave 22.7 to 41.8 mV against 15 to 45 mV, and the row stands open until every run gives a value.

### Data path and supply current

{{table repeat_tt prbs400 prbs622 idd_400}}

### Drivers

{{table vod_trimmed vocm vod_code8 trim_lsb trim_span_up trim_span_down vocm_code0 vocm_code15 vocm_mismatch vocm_3sigma cmfb_pm/cload dyncm_pp/cload?}}

The dynamic common mode found no operating point at tt_3v3_27 in the run named here, so the row
holds no value of its own. The other four corners gave 317.9 to 420.5 mV at 0 pF, 63.0 to
90.4 mV at 2 pF and 15.0 to 20.7 mV at 10 pF.

### Power-down, wake-up and supplies

{{table ipd wakeup wake_vod_peak wake_vocm_peak startup/order vddl_off_idd vddl_off_hiz}}

### Open-line fail-safe

{{table fs_detect_fast fs_vt fs_vt_margin fs_hyst fs_vt_3sigma fs_vt_margin_3sigma fs_asserts_prbs/vcm fs_asserts_wake}}

The rows fs_detect, fs_release and fs_connected have no figure in run A, since the failsafe bench
at ss_3v0_m40 and vcm 2.4 found no operating point there (listed in `signoff/pending`). The other
nine runs of that bench, typed from run A's logs, detect open lines in 219 to 841 ns (841 ns at
ss_3v0_85 and vcm 0.2, against at most 1000 ns), with no bit error after reconnection and no
FAILSAFE rise before the lines open.

### Operating points

The operating-point sweep holds the macro with the whole logic netlist and the simulation setting
below, finds the operating point and holds the inputs for 30 ns. Each run counts the checks of
the state it should find that fail (the sign and size of VOD on both outputs, or high impedance
in sleep, FAILSAFE, DONE and TRIM_OUT in tester mode, and the supply current), and a run whose
operating point needed ngspice's transient fallback gives no value.

{{table op_modes/mode}}

The row op_normal has no figure in run A, since two of its 30 runs, ss_3v0_m40 at vcm 2.4 in
both data states, found no operating point by Newton (listed in `signoff/pending`). The other 28,
typed from run A's logs, found every state right, with 9.39 to 10.24 mA of supply current.

### Model and logic

{{table model_tpd? model_vod_step? logic_bench? logic_reset? normal_mode_netlist? flow_*?}}

### Other rows

{{others}}

## Production trim

The trim search runs on the chip in tester mode. The tester must provide the comparator that
drives CMP. The procedure is:

1. Power the macro with IBIAS at 20 µA, hold static data at INP/INN (\|VID\| of 100 mV or more) and
   load output A with 100 Ω.
2. Release RST_N and raise TM with CLK running at 50 MHz. The macro wakes, and the search starts
   from code 1000.
3. Drive CMP high while \|VOD\| of output A is above 350 mV. At each of four steps, MSB first, the
   logic sets the trial bit, waits six periods of CLK (SETTLE_CYCLES), samples CMP through a
   two-flop synchroniser and clears the bit if CMP was high.
4. When DONE rises, read TRIM_OUT[3:0]. The host stores that code and drives it on
   TRIM_IN[3:0] before TM falls, since normal mode passes TRIM_IN to the DACs.

The search ends on the highest code whose \|VOD\| is not above 350 mV, so the trimmed \|VOD\|
lies up to one step below 350 mV. The trim bench runs it at 3.3 V, VDDL 1.2 V and 27 °C on each
corner's process, as a tester would, then holds the code it found at the corner's own supplies
and temperature. The table gives the untrimmed \|VOD\| at code 8 and the trimmed result at each
corner. Note that the code found can differ from the one that the corner's own \|VOD\| would give,
because the search runs at 3.3 V and 27 °C. With 20 µA into IBIAS, code 8 reads from {{min vod_code8}} to {{max vod_code8}}, so the
trim is there for the error of the host's bias current and for what the corner runs do not hold,
such as mismatch in the DACs.

{{code8}}

## Supply sequencing

Either supply may come first. The startup row ramps VDD and VDDL in 1 µs in both orders and then
repeats PRBS7 with no error. Without VDDL the macro sleeps, since the PD level shifter is pulled
toward sleep when its input supply is absent. With VDD on and VDDL at 0 V for 1 ms the supply
current stays at {{max vddl_off_idd}} and each output takes at most {{max vddl_off_hiz}}.

Ramps slower than 1 µs were run outside CI only. With 1 ms ramps at ss_3v0_m40 (make
powerup-slow, started 16:08 UTC on 2026-12-25, with the host pin models) the macro repeated PRBS7
with no error in both supply orders.

## Open-line fail-safe

When the far-end driver is absent, unpowered into high impedance or disconnected, the macro pulls
both input pins up to VDD through 170 kΩ of rppd each and compares their common mode with a
threshold V_T of VDD less about 0.37 V. Once the common mode has passed V_T, FAILSAFE rises and
both drivers go to data state 1 (OAP above OAN), so the far end sees a steady 1 and not the
noise of the open lines. When the lines are driven again, the common mode falls back into the
input range, FAILSAFE falls and the drivers follow the data. FAILSAFE is low in sleep, and the
pull-ups are off there.

The threshold is derived from VDD and from a bias line that carries no current in sleep, so V_T
sits at VDD while the macro wakes and cannot trip during a burst's wake-up. The highest valid pin
voltage is 2.45 V (2.4 V common mode with 100 mV of VID), and V_T stays at least 2.55 V at every
corner and over mismatch. It also stays at least 0.3 V below VDD, so open lines reach it with the
pull-ups' drop to spare. The pull-ups source up to 25 µA a pin with the pins at 0.2 V, which moves
a 50 Ω source by about 1 mV.

The detection time depends on the capacitance of the pins and of the line, since the pull-ups
charge it. It is given for 2 pF a pin with 100 Ω across the pins, from 0.2 V and 2.4 V common
mode, at every corner but ss_3v0_m40 at 2.4 V (above): at most 841 ns. With 0.5 pF a pin it is
{{max fs_detect_fast}} at ss_3v0_85. After the lines are driven again, the outputs carry the data
with no bit error and FAILSAFE is low from 100 ns on.

## Simulating the macro

Every bench behind this datasheet runs ngspice with `.options method=gear rshunt=1e12` and the
default solver, which puts 1 TΩ from every node to ground, a picoampere per volt. The host pins
are modelled as a host drives them. Each logic input comes from a source with real edges through
1 kΩ, with 0.5 pF on the pin, and IBIAS from a 20 µA source with 10 MΩ in parallel and 1 pF on the
pin. A top-level deck needs this setting and these pin models, and nothing else: the subcircuits
carry no nodeset, and every node of the macro has a defined level in each mode, so no deck needs
a nodeset or an initial condition either. A maximum time step of 1 ns or less suits the data
path at 400 Mb/s.

The operating-point sweep checks this on the macro with the whole logic netlist, as a top level
holds it. Ideal sources with fast edges straight on the logic pins stopped some power-up runs, and
an IBIAS pin with no capacitance makes the wake-up look faster than a board gives. The receiver's
hysteresis latch can stop ngspice with "timestep too small" at its trip point in some mismatch
samples at the default reltol; the hysteresis benches run reltol 1e-4 with a 1 ns maximum step.

## Dynamic common mode

The dyncm bench drives the whole macro with 100 mV of data at 400 Mb/s and loads each output pair
with 2 × 49.9 Ω, the midpoint tapped to read the common mode, and 0, 2 or 10 pF from each output
to ground. The driver table gives the peak-to-peak common mode over six transitions. At each
edge the common mode dips while the bridge switches cross, and the load capacitance filters the
dip, so it is largest with no capacitance.

## Wake-up

In sleep the outputs are high impedance. In the wake bench they rest at 0 V through the centre
tap of the far-end load (100 kΩ to ground). When the macro leaves sleep, the bias lines and cmref
start, the CMFB loops pull the common mode up to 1.2 V, and the drivers switch with the data. While the
common mode is still rising, \|VOD\| swings to {{max wake_vod_peak}}, and VOCM then overshoots
to {{max wake_vocm_peak}} before both settle. The output is valid within {{max wakeup}} at every
corner, so a far-end receiver should ignore the outputs for 200 ns after the macro leaves sleep.

## Plots

![Eye of both outputs at tt_3v3_27](eye.png)

The eye is both outputs of the prbs bench at tt_3v3_27, 400 Mb/s and VCM 1.2 V, over its
PRBS7 period (run {{run prbs prbs.txt}}, extracted rx_core with schematic drivers).

![|VOD| and VOCM against trim code](trim.png)

\|VOD\| and VOCM of output A against the trim code are read at each corner's own supplies and
temperature by benches/dev/trim_sweep.sp, at 20 µA into IBIAS (solid) and at 15 µA (dotted) and
25 µA (dashed) (run {{run dev:trim_sweep trim_sweep.txt}}, extracted rx_core with schematic drivers).

![Wake-up of output A](wake.png)

Output A of the wake bench at each corner, from the end of sleep (run {{run wake wake.txt}},
extracted rx_core with schematic drivers).

![CMFB loop gain and phase](cmfb.png)

The CMFB loop gain and phase of the cmfb bench at code 8 and data 1, at every corner with 2 and
10 pF per output (run {{run cmfb cmfb_loop.txt}}, schematic). The dotted line is the 50° margin.

![Hysteresis transfer](hyst.png)

The receiver core alone (hyst bench of rx_core) at tt_3v3_27 and each common mode, with no
mismatch (run {{run rx_core:hyst hyst.txt}}, extracted rx_core).

![Open lines detected and released](failsafe.png)

The pins' common mode, FAILSAFE and output A of the failsafe bench at every corner from 0.2 V
common mode, as the lines open (shaded) and are driven again (run {{run failsafe run.log}},
extracted rx_core with schematic drivers and fail-safe).

![rx_core layout](rx_core.png)

rx_core as layout/rx_core.py draws it, 121.8 × 83.5 µm.
