# Design failures

Each note gives what failed, the cause and the fix. Runs are named by bench and corner.

## Driver

- **Trim steps settled slowly.** At ss_3v0_m40 the switched cascode gates hung on IDAC (about
  40 kΩ) and VBNC, and each code step lifted IDAC by 0.36 V. |VOD| needed over 60 ns to settle,
  which left code 8 in data state 1 13 to 15 mV low and trim_span_down at 26.1 %. The cascode gates
  now run from two buses, each from a one-unit replica of its reference (about 6 kΩ). After a code
  step from 7 to 8, |VOD| is within 1 mV in 40 ns (benches/dev/drv_trim_step.sp, ss_3v0_m40).
- **CMFB phase margin fell with the real cmref.** VREF has about 40 kΩ of output resistance, and
  through the gate capacitance of the 160 µm input pair it followed the amplifier's tail near the
  crossover. cmfb_pm fell from 79.7° with a bench source to 59.5° with cmref at tt_3v3_27 and
  10 pF. The pair is now 80 µm wide, and cmfb_pm is at least 60.3° at every corner (cmfb bench,
  worst at ff_3v6_85 and 2 pF).
- **Predriver current over its budget.** The predriver takes 0.59 mA at tt_3v3_27 and 0.70 mA at
  ff_3v6_85 against 0.5 mA, almost all of it the gate charge of the bridge switches. The switches
  set the headroom, so they keep their size. The supply row has room for it.

## Receiver

- **rx_core too slow at ss_3v0_85.** The first cut took 1.83 ns from the pins to OUT at vcm 0.2
  against 1.8 ns. The stage-1 loads at L = 0.9 µm regenerated slowly, and 16 µm PMOS mirrors loaded
  the front-end nodes. The loads are now at L = 0.5 µm and the mirrors 8 µm wide, which gives
  1.56 ns at ss_3v0_85 and 1.26 ns at tt_3v3_27 (benches/dev/rx_tran.sp).
- **Hysteresis is steep in the cross-pair ratio.** At L = 0.5 µm a ratio of 1.29 gives 27 mV,
  1.33 gives 33 mV and 1.42 gives 46 mV (tt_3v3_27, vcm 1.2). The ratio was set to 1.31 for about
  30 mV. Any change to the stage-1 loads or cross pair needs the whole hyst sweep again. With the
  two-finger devices below, 20 nm of MF width moves the hysteresis by about 1.9 mV (hyst bench,
  tt_3v3_27, vcm 0.2, MF from 2.70 to 2.80 µm, 06:25 UTC).
- **Input offset larger than planned.** The trip-point midpoint had a sigma of 14.0 mV at vcm 0.2
  and 6.5 mV at vcm 2.4 over 30 mismatch samples (hyst bench, tt_3v3_27, 05:45 UTC), against the
  ±3 mV the plan assumed. We stepped the threshold and the channel length of each matched device
  alone (hyst bench on a scratch netlist, tt_3v3_27, 05:48 UTC), and those steps predict the 30
  samples within 1.4 mV. Two causes stood out. The kit draws a 3 nm length mismatch whatever the
  area, which at minimum L made the P pair and the stage-1 pair large terms. Threshold mismatch in
  the 8/0.5 µm NMOS mirrors and the 2/0.5 µm diodes MYP and MYN came next. Both input pairs now run
  at L = 0.55 µm, the P-side mirrors at 0.8 µm and the diodes at 4/1 µm, which gives a sigma of
  8.3 mV at vcm 0.2 (30 samples, tt_3v3_27, 06:29 UTC).
- **Longer channels everywhere cost too much delay.** A first set (P pair 80/0.8 µm, N pair
  28/0.9 µm, mirrors 12/1 µm, stage-1 pair 24/0.6 µm, selector PMOS 10/0.8 µm) took 2.47 ns at
  ss_3v0_85 and vcm 0.2 (rx_tran deck cut to 100 ns, 05:56 UTC). Each group was then tried alone.
  The stage-1 pair and the selector PMOS cost the most, so they keep their sizes.
- **Even fingers on the stage-1 loads raised the cold hysteresis.** Splitting MD and MF into two
  fingers, with nothing else changed, took the hysteresis at ss_3v0_m40 and vcm 0.2 from 31.1 to
  43.7 mV, while ff_3v6_85 stayed near 26 mV (hyst bench, about 06:22 UTC). The narrower fingers
  seem to change how the MF/MD current ratio moves with temperature. MF at L = 0.45 µm and 2.76 µm
  against MD at 2.4/0.5 µm flattens it again, to 24.8 to 35.4 mV over the five corners (nominal,
  06:39 UTC).
- **The hyst bench stopped at the trip with a 4 ns step.** ngspice gave "timestep too small" with
  trouble at node ibias just as stage 1 started to regenerate (hyst bench, ff_3v6_m40, vcm 0.2,
  05:23 UTC, and 11 of 102 sensitivity runs at tt_3v3_27). More Newton iterations did not help, and
  backward Euler passed at 11 s a run. trtol = 1 with abstol = 10 pA passed all 102 runs at
  ff_3v6_m40 and the 11 failed cases. The trip points move by less than 0.03 mV against a 1 ns step.

## Receiver layout

- **Well ties too close to the well edge.** The first drawing of rx_core had 21 NW.e1 errors,
  because an ntap1 inside ThickGateOx needs 0.62 µm of NWell around it and the row's well gave
  0.5 µm (`signoff run signoff/rx_core.toml --only drc,lvs`, 05:24 UTC). The same run had 10 V1.c1
  and 10 V3.c1 errors at the rail spines, where the tap's Metal1 and the rail tracks on Metal3
  ended flush with the via pair. The well and ThickGateOx now reach 1.2 µm past the tap, and the
  Metal1 and Metal3 ends run 0.5 µm past the outer via.
- **hyst on rx_core alone stopped at ff_3v6_m40.** With the trapezoidal method at reltol 1e-3 the
  runs at vcm 0.2 and 2.4 gave "timestep too small" on IREF as the output switched
  (`signoff sim signoff/rx_core.toml hyst`, 05:27 and 05:55 UTC). Damping the trapezoidal method
  (xmu 0.4) and gear at reltol 1e-3 each passed one placement and failed the next (06:01 UTC), so
  the bench now runs gear at reltol 1e-4, as the macro's benches do. All 15 runs pass (06:05 UTC)
  at about 12 CPU-s each.
- **The predriver load hid the extraction.** With drv_predrv listed as a cell without layout,
  signoff judged hysteresis_alone as met only on the schematic and failed the row
  (`signoff run signoff/rx_core.toml`, 05:38 UTC). The predriver schematic now comes in through
  the configuration's SPICE include, and the row runs on the extracted rx_core.
- **Wiring slowed the receiver.** The first placement spread the signal path over every row, and
  its nodes carried 40 to 50 fF of wiring against the 5 fF estimates of the schematic. The prbs
  bench at tt_3v3_27 and vcm 1.2 gave tpd 2.40 ns on the extracted rx_core against 1.59 ns on the
  schematic (`signoff sim signoff/enarep.toml prbs`, 05:46 UTC). The signal path now sits in the
  two middle bands of rows, the larger matched groups use two-finger units that share a drain,
  and Metal4 spines keep a free slot between them. The signal nodes carry 12 to 36 fF, and the
  same bench at ss_3v0_85 and vcm 0.2 gives tpd 2.90 ns (05:56 UTC), with no bit errors,
  against 2.23 ns on the schematic in the CI run that the README names.
- **Extracted rx_core is slow to simulate.** Magic extracts every finger as its own transistor,
  so the netlist has 305 devices against 63 in the schematic. The macro's hyst bench took
  279 CPU-s for 10 mismatch samples at tt_3v3_27 and vcm 1.2 on the extracted rx_core, against
  102 CPU-s on the schematic (`signoff sim signoff/enarep.toml hyst`, 06:12 and 05:30 UTC), and
  hyst on rx_core alone takes 8 to 10 CPU-s a run (06:24 UTC). The same extracted netlist with
  its parallel fingers merged into 70 devices ran one sample at ff_3v6_m40 and vcm 2.4 in
  8.3 CPU-s against 23.5 CPU-s, with 30.7 mV of hysteresis against 29.9 mV (06:22 UTC, a copy of
  the run's deck outside signoff). `make build` now runs Magic's extraction and
  `layout/merge_fingers.py`, which merges fingers of the same model, gate, bulk, length and
  drain-source pair into one device with ng fingers. The 305 transistors become 69, and both
  configurations sign off on that netlist through their `extracted` key, while DRC and LVS still
  run on the GDS. The macro's hyst bench at tt_3v3_27 and vcm 1.2 with 4 mismatch samples took
  32.8 CPU-s against 93.4 CPU-s unmerged (`signoff sim signoff/enarep.toml hyst`, 06:31:33 and
  06:31:59 UTC). Without mismatch it gives 30.339 mV against 30.335 mV (06:33 UTC). With
  mismatch each merged device takes one draw in place of one for each finger, so the spread is the
  same but single samples differ (26.0 to 32.4 mV merged, 28.5 to 32.9 mV unmerged). One run
  costs 9.7 to 10.6 CPU-s over the five corners (06:38 UTC). The prbs bench at tt_3v3_27 and
  vcm 1.2 runs in 84 CPU-s with no bit errors and tpd 2.13 ns (06:34 UTC), where the unmerged
  netlist found no operating point (trouble with cmref's PNP, 06:34 UTC).
- **Wiring still slowed the receiver.** With the two middle bands of rows, benches/dev/rx_tran.sp
  on the extracted rx_core gave tpd 2.58 ns at ss_3v0_85 (07:04 UTC) against 1.8 ns budgeted.
  Each signal net ran a channel track on one row, crossed a second row on a Metal4 spine and ran
  again in that row's channel, every track had its own lane at 0.6 µm pitch, and every source
  dropped to a rail track that the signal drops then crossed. The signal nets carried 21 to
  43 fF (s1a 42.7, dp1 42.6, dn1 39.3, ydp 33.8, bp 31.7, x 21.8 fF). The signal path is now one
  N row and one mirrored P row whose channels face each other, with devices that share a net in
  the same columns, so a shared net crosses only the two channels. Tracks are packed into lanes
  at 1.1 µm pitch with the nets of most drops nearest the devices, rail stripes go straight to
  their tap on Metal1, and a bias net's spine lands by its signal devices. The signal nets now
  carry 4 to 25 fF (s1a 18.2, dp1 24.8, dn1 22.1, ydp 20.9, bp 18.8, x 10.2 fF), and rx_tran
  gives 1.85 ns at ss_3v0_85 (07:11 UTC).
- **Taps of a mirrored P row too close to the next row.** Abutting the mirrored P row with the P
  bias row above it put their ntap nBuLay 0.72 µm apart, and DRC gave two NBL.b errors
  (`signoff run signoff/rx_core.toml --only drc,lvs`, 07:07 UTC). The next row now sits 1.5 µm
  higher, and an NWell and ThickGateOx fill closes the gap between the two wells.
- **hyst on rx_core alone stopped again with the merged netlist.** At ff_3v6_m40 and vcm 0.2 and
  1.2 both runs gave "timestep too small" on IREF as the output fell
  (`signoff run signoff/rx_core.toml`, 06:29 UTC). The same deck passed when any few devices were
  changed, so it is the integration and not the circuit. The bench now runs gear with trtol=1,
  and all 15 runs pass (06:30:51 UTC) at about 4 CPU-s each (06:39 UTC, ss_3v0_m40 and
  ff_3v6_m40).

## Bias and reference

- **No operating point in sleep.** cmref left the emitters of its PNPs, its amplifier inputs, its
  tail and the midpoint of its start-up stack floating in sleep, and the wake bench stopped at the
  operating point with NaN on every node ("trouble with xcmref.xq1", tt_3v3_27). NMOS pull-downs
  gated by PD_H now hold those nodes in sleep.
- **The macro's sleep operating point still did not converge.** The outputs and tails are high
  impedance in sleep by design, and together they left ngspice without a DC solution. The wake and
  pd benches now reach sleep by ramping VDD in 100 ns with PD high, as a real power-up does.
- **The PD shifter stayed awake when VDDL was lost while awake.** Both NMOS of the shifter turned
  off and nothing pulled its hold node up, so the macro stayed awake at 10.2 mA and drove 3.5 mA
  into each output held at 1.2 V (vddl_off bench, ff_3v6_85). An always-on weak hv PMOS pull-up
  with its gates on VDDL (two devices of 0.3/50 µm in series) now takes the shifter to sleep within
  10 µs of losing VDDL (benches/dev/ls_vddl_loss.sp).
- **The pull-up costs static current.** It drew 60 to 170 nA in each shifter whose input is 0
  with VDDL present (84 nA at ss_3v0_m40 and 115 nA at ff_3v6_85 for the stack alone,
  benches/dev/ls_keeper.sp at 06:48 UTC), and ipd was 0.385 µA at ff_3v6_85 (pd bench, 05:21
  UTC). The PD shifter is now its own cell, ls_pd, whose pull-up is five 0.3/50 µm PMOS in series
  with their gates on the cmref bias line. It carries 7.3 nA at ss_3v0_m40 and 7.8 nA at ff_3v6_85
  while the macro is awake (whole shifter, ls_keeper at 06:59 UTC) and nothing in sleep, where
  the bias line sits at VDD. The trim shifters have no pull-up. ipd is now 0.038 µA (pd bench,
  ff_3v6_85, 07:11 UTC), and ls_pd still falls asleep 11 to 14 µs after VDDL is lost at every
  corner where benches/dev/ls_vddl_loss.sp ran (06:56 UTC).
- **Trim shifters rested half on without VDDL.** With no pull-up, both NMOS of a trim shifter
  are off when VDDL is absent, and the operating point left HOLD at 2.4 V, then at 0.77 V with a
  stronger MK, so the output buffers conducted. The late copy of the vddl_off bench drew 267 µA
  (ff_3v6_85, 07:00 UTC). A second NMOS (MK2) now completes the latch, so both nodes sit at the
  rails in either state. The bench starts the late copy's trim latches in one state with a
  nodeset, because the operating point otherwise stops at the balance point between the two
  states (831 µA, 07:04 UTC), where no real latch rests. vddl_off_idd is 0.019 µA (07:10 UTC).
- **VREF mismatch larger than planned.** VREF had a sigma of 27.4 mV (benches/dev/drv_vocm_diag.sp,
  10 samples, tt_3v3_27, 05:22 UTC), because the amplifier's offset reached VREF times R2/R1,
  about 7.3. Q1 now takes four mirror units against one, into 24 emitters instead of 8, so
  dVBE is Vt ln 96 and the gain from offset to VREF falls to about 3.3. The pair is 24/2 µm,
  the loads 3/3 µm on 21 kOhm of degeneration, and every mirror unit 2/2 µm at 10 µA. The same
  bench now gives 6.45 mV (06:36 UTC), and vocm_3sigma spans 1.158 to 1.234 V over 30 samples
  (vocm bench, tt_3v3_27, 06:38 UTC). Most of the VOCM spread is now the driver's own
  (VOCM minus VREF has a sigma of 10.6 mV at code 0 and 15.6 mV at code 15).
- **Larger cmref devices slowed its loop.** The first resize (pair 48/2 µm, loads 6/6 µm,
  mirror units 4/4 µm) put non-dominant poles near 20 MHz, and the loop rang at every
  compensation capacitor tried (hand-run loop-gain and wake decks outside the project, tt and
  ss_3v0_m40, 05:50 to 06:10 UTC). Mirror length cost the most, so the mirrors stayed short and
  the pair and loads took the area. The loop now has about 65 degrees at 11 to 17 MHz.
- **The wake boost overdrove cmref.** The bias block boosted cmref's line four times for 40 ns
  after wake, like every other line. The boosted tail pushed the pair into its loads' triode
  region and VREF overshot by 0.6 to 1 V before settling (hand-run cmref wake decks, 06:20 UTC).
  cmref's line is no longer boosted. cmref now settles to 3 mV in 108 to 120 ns against 77 to
  85 ns before (benches/dev/cmref_wake.sp, 06:31 UTC and 05:33 UTC), while the macro's wake time
  fell (wake bench below). That dev bench now starts from 0 V on every node (uic), because its
  operating point with VDD at 0 V did not converge at ff_3v6_m40 (06:32 UTC).
- **Long keeper devices stopped ngspice.** A single 50 or 100 µm device, or stacks of many short
  devices, gave "timestep too small" at the fast corners, with one internal node of an eight-device
  stack at -5 V. Two 50 µm devices in series pass every run, and so did the five of ls_pd in
  the runs named here.
- **The vddl_off bench could not ramp VDD.** A 10 µs VDD ramp with the pull-up in place gave
  "timestep too small". Both copies of the macro in the bench now start at full VDD, one with VDDL
  absent throughout and one that loses VDDL while awake.
- **The wake bench could not start from sleep.** A common-mode path in the far-end load
  (centre tap to ground through 100 kOhm) was not enough for the sleep operating point (tt_3v3_27,
  06:11 UTC), since nodes between two off devices inside the drivers have no DC path. rshunt of
  100 GOhm from every node to ground makes it converge at every corner. 100 TOhm converged
  until the ls_pd cell was added, then failed at tt_3v3_27 (06:50 UTC).
- **The wake bench was slow.** One run took 264 CPU-s at ss_3v0_m40 (06:35 UTC) with the
  default solver and 47 s with KLU (06:47 UTC), with the same wake time to 0.01 ns.
- **The pd bench stopped in its VDD ramp.** ngspice gave "timestep too small" at the substrate
  PNP Q1, 31 ns into the ramp (ff_3v6_85, 06:59 UTC). The bench now starts from the sleep
  operating point. The PNP model's current-dependent base resistance is the likely cause, since
  the same error came and went with solver options in the dev benches and in vddl_off.
- **vddl_off stopped when the lost copy fell asleep.** With KLU or at reltol 1e-4 the run
  stopped at Q1 or at the IBIAS node as ls_pd flipped (ff_3v6_85, 07:02 to 07:10 UTC). It runs
  at reltol 1e-5 and takes 34 CPU-s.
- **The powerup bench needed 159 CPU-s** at reltol 1e-4 with 1 µs ramps (ss_3v0_m40, order 1,
  07:11 UTC) and 71 s at the default reltol (hand-run copy of that deck, 07:15 UTC), with no
  bit errors in either.


- **The host's IBIAS pin slowed the wake-up.** The bias cell shunted IBIAS to VSS in sleep, so
  once the benches drove IBIAS from 20 µA with 10 MΩ and 1 pF on the pin, the host current had to
  charge the pin back to the diode voltage before any bias line woke. wakeup was 254.0 ns at
  ss_3v0_m40 and 191.6 to 231.6 ns at the other corners against 200 ns (wake bench, 14:40 to
  15:27 UTC). The host current now keeps flowing through the IBIAS diode in sleep, and only the
  mirror gate line is grounded, through an NMOS switch that joins it to the pin at wake. The pin
  and its 1 pF then stay at the diode voltage and recharge the gate line. wakeup is 86.7 to
  144.1 ns over the five corners (wake bench, 16:03 UTC), and the current that the host sinks in
  sleep is not supply current.

## Fail-safe

- **Threshold moved with temperature.** The first cut took a 10 µA bias line made with twice the
  channel length of the reference and split it 4:1 between the threshold resistor and the
  comparator tail. The line gave 9.8 to 10.9 µA over the corners and the splitter passed about
  70 % to the resistor, so the drop I·R ran from 0.29 V at ff_3v6_m40 to 0.42 V at ss_3v0_85.
  fs_vt_margin was −8.8 mV at ff_3v6_m40 (fs_threshold, all five corners, 14:35 UTC, schematic).
  The line is now made exactly as the others (20 µA) and split 8:1, which gave 0.33 to 0.40 V.
- **Threshold spread over mismatch.** With the comparator pair at 8 µm² a device and its mirrors
  at 4 µm², V_T had a sigma of 11.3 mV at tt_3v3_27 (fs_threshold, 30 samples, 14:51 UTC,
  schematic). A copy of the deck that also read the resistor tap put 7.2 mV of it on the bias line
  and the splitter. Mean less three sigma of the margin was −2.2 mV at ff_3v6_m40, where the
  nominal margin is smallest. The pair and the output mirrors now have four times the gate area,
  and the sigma is 9.1 mV. Every corner then
  holds both limits at three sigma (2.557 V at ss_3v0_85, 13 mV of margin at ff_3v6_m40, 15:00
  UTC).
- **Detection too close to 1 µs.** The larger comparator lags the common mode by about 70 mV
  while the lines rise, and with rx_core on the pins, 2 pF a pin and 180 kΩ pull-ups, FAILSAFE
  rose 885 ns after the lines opened at ss_3v0_85 (benches/dev/fs_detect.sp, 14:59 UTC,
  schematic fail-safe, extracted rx_core). That left about 115 ns for the force through the
  drivers and the macro's wiring. The splitter now passes 4 µA to the tail (4:1) and the
  pull-ups are 170 kΩ, which gives 839 ns at ss_3v0_85 and 820 ns at ss_3v0_m40 (15:00 UTC). The
  pull-ups then source 22.5 µA a pin at ff_3v6_m40 and the whole fail-safe 65.1 µA.
- **Detection deck read parameters in its control block.** The first run of
  benches/dev/fs_detect.sp found no pull-up or sleep current (ss_3v0_m40 and ss_3v0_85, 14:37 UTC),
  because `.param` values are not vectors inside `.control`. The times are now typed into the
  measures.
- **No operating point in the macro's fail-safe bench with KLU.** benches/failsafe.sp with
  `klu` found no operating point at ss_3v0_m40 and vcm 0.2 ("timestep too small", trouble with
  cmref's xq1, 15:19 UTC), with every host pin driven through its source impedance and 1 TΩ
  shunts. The same deck with ngspice's default sparse solver converged and detected in 821 ns
  (15:22 UTC). The bench uses the default solver. One pair of runs does not show that KLU is the
  cause in other benches.
- **The open lines cost most of the run.** With the far-end source running through the 1.2 µs
  that the lines were open, its edges held the time step near 1 ns, and a run took about 100 to
  120 CPU-s (ss_3v0_m40 and ff_3v6_85, 15:19 to 15:22 UTC). The source now holds its level
  while the lines are open and runs on 20 ns before they are reconnected, and the lines stay
  open for 1.05 µs. With a maximum step of one bit time (2.5 ns) the run at ss_3v0_m40 and vcm
  0.2 stopped with "timestep too small" 778 ns after the lines opened, as the pins reached 2.64 V
  and FAILSAFE began to rise (trouble named in cmref's xq1, 15:27 UTC). With a 1 ns maximum step
  the same run detects in 821 ns and takes 59 CPU-s (15:33 UTC).

## Benches

- **The prbs bench took over 20 minutes.** With no maximum step given, ngspice held the step at the
  10 ps print step over 640 ns. The bench now prints every 100 ps with a 100 ps maximum step, and a
  run takes 80 s at tt_3v3_27. The delay moved by 8 ps against a 50 ps step.
- **Supply current not printed.** Results of `.meas` lines are not vectors in the control block,
  so `idd_ma` was never printed. The prbs bench measures the supply current inside the control
  block.
- **The vocm bench could not run.** A `.meas` on `par()` is not kept when the deck has an explicit
  `save`, so every sample failed on a missing vector. The common mode is now a vector computed in the
  control block.
- **The drift sweep could read a stale table.** The sweep script, since replaced by the trim bench,
  reused its run folders, so a run that wrote no table would have been judged on the last one.
  Each run then deleted its table before ngspice started.
- **A pending row covered nothing.** The hysteresis row is judged on the schematic until rx_core is
  drawn, and it is met there, so its pending row failed the CI run on commit ebbe0dc. The row was
  removed, and the layout stays listed as rx_core_layout.
- **The trim bench held its search outside sign-off.** The search at 3.3 V and 27 C and the hold
  at the corner ran in a separate sweep, on the belief that signoff voids any run at a second
  temperature. The trim bench now runs both in one deck, which reads the corner's temperature
  after a first operating point and sets it back for the hold. The sweep script is gone.
- **Big code steps settle slowly at ss_3v0_m40.** Read in the window right after a step from code
  0 to 8 or 8 to 15, |VOD| in data state 1 was still moving by 1.3 mV over the last 20 ns (trim
  bench, 05:30 UTC), which took trim_span_up from 25.87 to 25.62 %. At the corner each code now
  settles for one whole window before the window that is read.
- **The trim bench took 6.4 minutes at ss_3v0_m40** with the search table, the hold and a second
  full table at reltol 1e-4 (05:28 UTC). At the corner only the held code and codes 0, 8 and 15
  are read, and the deck runs at the default reltol, which moved no figure by more than 0.5 mV.
  One run now takes 120 CPU-s at ss_3v0_m40 (05:46 UTC).
- **cmref does not start from DC at two crossings.** prbs at ss_3v0_m40_bcs and vcm 2.4 and
  drv_predrv at ss_3v0_m40_bcs and ff_3v6_m40_wcs found no operating point, and ls_keeper at
  sf_3v6_m40 stopped at sleep entry, each with "timestep too small" in cmref's substrate PNP
  (doc/crossings.md, 07:32 and 07:37 UTC). The locked corners converge. This is open and listed.
- **The trim and vddl_off benches stopped in CI.** In the CI run of commit dafc527 (08:03 UTC)
  the trim bench found no operating point at ss_3v0_m40 once the held code was set, and vddl_off
  stopped as its lost copy fell asleep at ff_3v6_85, both in cmref's substrate PNP and both after
  the receiver became extracted. trim now runs with 100 GOhm from every node to ground (rshunt),
  and vddl_off with trtol=1. rshunt moved no trim figure by more than 0.5 mV at ss_3v0_m40, and
  other options (KLU, gmin, a smaller maximum step) did not converge (08:21 to 08:28 UTC runs).
- **The powerup bench lost its maximum step.** With the maximum step written as a parameter
  (`{t_max}`) on the `.tran` line, the run at tt_3v3_27 and order 0 stopped in cmref's PNP in the
  CI run of commit 524958d (08:31 UTC), which had passed with a literal 2 ns. The deck now starts
  the transient from its control block with the step from a `.csparam`, and all ten runs pass
  again (08:43 to 08:46 UTC).
- **The 1 ms power-up stopped in order 0.** `make powerup-slow` at ss_3v0_m40 (08:48 UTC, 231
  CPU-s for both orders) repeated PRBS7 with no error after VDDL came up first, but stopped with
  "timestep too small" in cmref's Q1 at 1.78 ms with VDD first, while VDDL ramped. The 10 us ramps
  passed in both orders (07:33 UTC), and so do the 1 us ramps of CI. This is open and listed with
  the crossings.

## Datasheet benches

- **dyncm over its CPU target.** The first deck, with a 10 ps step and 8 ns after the last edge,
  took 34.5 CPU-s at tt_3v3_27 and 10 pF (`signoff sim`, about 09:50 UTC) against the 30 s we
  allow a datasheet run. A 20 ps step and a 4 ns tail read 15.10 mV against 15.16 mV there. The
  slowest run is now ss_3v0_m40 at 0 pF with 22.1 CPU-s (10:14 UTC).
- **dyncm at a 5 ps step stopped.** The comparison run at 0 pF and tt_3v3_27 gave "timestep too
  small" in cmref's substrate PNP 29 ns in, after the last edge (09:52 UTC). Up to that point it
  read 285.7 mV against 282.5 mV at 20 ps, and at 2 pF the two steps agree within 0.1 %. The bench
  keeps the 20 ps step, which converges at every corner and load (09:56 and 10:04 UTC).

## Logic in the transistor runs

- **CI over its CPU budget.** The CI run of be004d8 (11:23 UTC) took 9,070 CPU-s in make test,
  over the 150 CPU-minutes that CI may use, with the prbs bench alone at 2,716 s over 18 runs
  against 1,561 s before the logic. The prbs bench now runs one PRBS7 period and checks every bit
  of it, since its operating point already holds the first bit's level, in place of two periods
  of which the first was left unchecked. At tt_3v3_27 and vcm 1.2 the two runs (400 and 622 Mb/s)
  took 105 CPU-s with no error, tpd 2.057 ns and 10.81 mA (11:47 UTC).

- **The whole gate netlist made every bench three to four times slower.** With the 56 cells of
  enarep_ctrl (772 transistors, against about 400 in the analog blocks) in front of the shifters,
  the prbs bench at tt_3v3_27 and vcm 0.2 took 372 s against 89 s in CI (`signoff sim`, 09:48 to
  09:54 UTC), with the same 10,200 time points. TM low holds every flop in reset, so benches that
  stay in normal mode (prbs, wake, powerup, dyncm, the code sweep) now use `enarep_normal`, whose
  logic is the seven output cells and a tie cell (`spice/gates_to_spice.py --normal-mode`). The
  prbs run at ss_3v0_m40 and vcm 2.4 then took 129 s against 104 s in CI (10:02 UTC, on a loaded
  machine). trim, pd and vddl_off keep the whole netlist.
- **The trim judge read a passing code as a step.** TRIM_OUT moves two bits at a decision, and
  for 40 ps the code read 1100 between 1000 and 0100, so measure/trim.py took 1100 as the trial
  code of step 2 and failed a correct search (trim at tt_3v3_27, 10:07 UTC). Bits that move within
  2 ns now make one step, read after the last of them, and a test holds bits moving apart.
- **`>` in a `let` wrote a file.** ngspice took `let bit3 = v(trim_out3)[last] > 0.6` as output
  redirection, so the held code read 8.4 and a file named 0.6 appeared (same run). The deck uses
  `gt`.
- **Coarse steps lost clock edges.** With the maximum step raised from 1 ns to 5 ns, the search
  took its first decision two clocks late and its third one clock late, and with 1 ns clock edges
  it set a bit at the wrong edge (experiments on the trim deck's search at tt_3v3_27, 10:14 to
  10:28 UTC). The deck keeps the 1 ns maximum step and 200 ps clock edges.
- **A 1 mV-wide tester comparator stopped the transient.** The bench's compare bit, a tanh of
  |VOD| less 350 mV with 1 mV width into 50 ohm, gave "timestep too small" on CMP in some runs of
  the same experiments. It is now 2 mV wide behind 1 kOhm and 1 pF, and the judge accepts either
  decision within 2 mV of 350 mV.
- **The wake bench lost its sleep operating point.** With the logic's output cells in front of
  ls_pd, the sleep operating point at ss_3v0_m40 stopped in cmref's PNP (wake, 10:28 UTC). A
  nodeset of the shifted sleep line at its sleeping level brings it back, with the same 144.46 ns
  wake-up as in CI (10:31 UTC). A 10 GOhm shunt instead of 100 GOhm also converged (141.96 ns).
- **The powerup bench stopped at the wake.** With the logic's output cells in front of ls_pd, the
  run at ss_3v0_m40 in order 0 stopped with "timestep too small" on the IBIAS node at t_pd, as
  SLEEP fell (powerup, 10:39 UTC). trtol 1 mended that run (10:45 UTC) but not tt_3v3_27, where
  both orders stopped the same way (10:48 UTC), as they did with reltol 1e-4 or 1 pF on IBIAS.
  The same deck with the logic replaced by wires passed, so the cells' sharp edge on ls_pd's
  input sets it off. With 100 GOhm from every node to ground (rshunt), as in the wake and trim
  benches, the tt run repeats PRBS7 with no error (132 CPU-s, 10:52 UTC), and so did both orders
  at ss_3v0_m40 (10:53 UTC). The CI run of be004d8 (11:23 UTC), on a netlist of the logic
  synthesised with the settle count of six, stopped the same way at ff_3v6_85 in both orders and
  at ss_3v0_m40 in order 1. rshunt with trtol 1 passed those three (11:46 UTC), but all ten runs
  with it (11:51 UTC) stopped at tt_3v3_27 in both orders, ff_3v6_85 in order 1 and ff_3v6_m40 in
  order 0. On those four, 1 GOhm shunts passed at half the CPU of trtol 1, while 100 GOhm with
  itl4 100 lost one (11:59 UTC). The deck takes 1 GOhm shunts, a nanoampere or so at each node
  against the 20 uA of IBIAS.
- **The prbs bench and the model's chain lost their operating point.** At ss_3v0_m40 and vcm 0.2
  the whole chain behind the logic's output cells stopped in cmref's PNP before the transient
  (model bench, 11:15 UTC, and prbs, 11:19 UTC). Both decks now put 100 GOhm from every node to
  ground, which brought the chain through in 22 CPU-s (11:17 UTC).
- **The trim bench ran for nearly five minutes.** With the logic searching at the transistor
  level, trim at ss_3v0_m40 took 291 s on the loaded machine (10:33 to 10:38 UTC), near the
  5-minute limit of a run. Each CLK edge costs about 1.6 CPU-s (14,449 iterations for 84 edges
  against 2,252 with CLK stopped, 10:55 to 11:03 UTC), and neither a 2 or 5 ns maximum step,
  500 ps clock edges, a looser reltol, abstol or vntol, nor the trapezoidal method cut it without
  losing edges or convergence. KLU cut the run to 169 s but lost the corner's operating point in
  cmref's PNP (11:12 UTC). The settle count went from eight to six clocks, the search record from
  1 us to 0.7 us, and the corner's record from eight windows to four, each with a longer data-1
  part in which a new code settles.
- **ipd rose above 2 µA on a host's clock edges.** With CLK driven as a host does, through 1 kOhm
  onto 0.5 pF (edges of about 1.1 ns), and IBIAS from 20 µA with 10 MOhm and 1 pF, ipd at
  ff_3v6_85 was 2.212 µA, 2.195 µA of it from VDDL (a build copy of the pd bench, `signoff sim` at
  15:48 UTC on 2026-12-25, extracted rx_core and the whole logic). The CI run of 35ddfca, with
  200 ps edges, gave 1.288 µA. CLK entered the logic at the clock gate sg13g2_lgcp_1, whose clock
  inverters switched at 50 MHz with TM low and conducted from VDDL to ground through every slow
  edge. An AND of CLK and TM (sg13g2_and2_1) now stops CLK ahead of the clock gate, with TM on the
  NMOS next to the AND's inner node, so no node of the logic moves in normal mode. The same copy
  then gave 0.522 µA, 0.506 µA from VDDL (15:52 UTC), and the pd bench 0.523 µA (16:06 UTC).

## Logic

- **The first search of a directed test ended unknown.** The first directed test of enarep_ctrl
  in Icarus (09:48 UTC) drove RST_N and TM low from time zero. The flops' event controls start at
  time zero as well, so the falling edge was missed, the reset synchroniser came up with an
  unknown flop, and TRIM_OUT and DONE stayed unknown through the whole first search. Hardware
  takes the reset as a level, so the RTL stayed as it was. The testbench and the reset test leave
  every input unknown for the first nanosecond.
- **The block's GDS breaks the kit's density rules.** The flow's KLayout DRC on the routed
  enarep_ctrl (`make drc` of ORFS, 09:51 UTC) flagged 15 items, each a global density rule
  (AFil.g, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d) drawn on the
  block's outline. The flow's own metal fill (USE_FILL=1, 09:53 UTC) cleared only the two
  TopMetal rules, since Activ and GatPoly fill and the metal density belong to the whole die. The
  flow runs without fill, and the flow report counts every other rule and names these.
- **The testbench took over 6 minutes on the model.** The first run of the testbench around the
  real-number model (Icarus, 10:09 UTC, on trial parameters) took 378 CPU-s for 161 µs of
  simulated time, because the model steps every 5 ps. The testbench now sets the model's step to
  0.1 ns, which only the receiver's integration would notice under static data. The same cases
  then took 21 s (10:15 UTC), and the logic bench 15.5 CPU-s in all (10:42 UTC).
- **Hold repair chained delay cells on TM.** The first flow run with the AND that stops CLK (flow
  bench, 15:59 UTC on 2026-12-25) missed hold at fast by 0.413 ns, and its setup slack at slow fell
  from 11.22 ns to 0.888 ns. OpenSTA inferred a clock-gating check at the AND, which wants TM to
  change only while CLK is low, while the 4 ns input delay puts TM in the high phase, so the flow
  put more than twenty delay cells on TM. set_disable_inferred_clock_gating in the SDC cleared
  the final timing but kept the chain (16:02 UTC), because the flow writes its SDC again after
  each stage without that command. A false path from TM to the AND's TM pin survives the rewrite,
  and the next run had no delay cell on TM and 11.102 ns of setup slack at slow (16:04 UTC).

## Model

- **A DC sweep over the trim codes was slow and failed.** The first code deck of the fit swept the
  code in one `dc` analysis with the trim lines as functions of the swept source. The code steps
  needed gmin stepping, source stepping failed seven times, two sweeps aborted, and the run took 114
  CPU-s (benches/model/drv_codes.sp, ss_3v0_m40, 10:05 UTC). Each point is now an operating point of
  its own, and only codes 0, 8 and 15 at 20 µA and codes 0 and 15 at 15 and 25 µA are run, in 4 to 8
  CPU-s. Codes 0, 4, 8, 12 and 15 lay on a line within 0.1 mV in the run of 10:06 UTC, so three
  codes fit it.
- **Vectors of the code deck vanished after each operating point.** Each `op` opens a new plot, so
  the supply voltage and the loop index kept as vectors were gone at the second point and every
  point read the first code (the same deck at ss_3v0_m40, 10:03 and 10:06 UTC). They are now string
  variables.
- **The receiver's sleep current read 20 µA.** The trip-point deck's ideal 20 µA source kept sinking
  current from IREF after PD_H rose (benches/model/rx_trip.sp, ss_3v0_m40, 10:02 UTC). The source
  now stops with the sleep step, as the bias block's sinks do, and rx_core draws 0.05 µA.
- **The driver's time constant read 6 % low.** The first fit took the level at the next input edge
  as the final level, but 2.5 ns is only 4.4 time constants, and a synthetic record with a 0.5 ns
  constant gave 0.471 ns (tests/test_model_driver.py). The fit now solves for the constant from the
  zero crossing, the 80 % point and the level at the next edge.
- **The model ran slowly in Icarus.** One 5 ps step cost about 10 µs, so a 10 µs record took 29
  CPU-s (ss_3v0_m40 parameters, 10:20 UTC). The model now keeps every per-step quantity in static
  variables, and the testbench crosses flat stretches of its input table in one wait. A 10 µs record
  takes 18 CPU-s (10:23 UTC). The records run with 10 ps steps, which moved no delay of the model
  bench's stretch at ss_3v0_m40 by more than 1 ps.
- **Two planted faults broke the fit before the one kept.** The base group of the top DAC with its
  width digits swapped (380.75 µm for 308.75 µm) saturated the CMFB loop, VOCM sat at 1.32 V, and
  the fit's wake run never found a valid output (model bench on a patched copy, ss_3v0_m40, 10:31
  UTC). The DAC reference drawn twice as wide halved |VOD|, the wake run again ended invalid and the
  trim bench found no operating point in cmref's PNP (runs started 10:32 UTC). The fault kept copies
  the code-4 unit onto the code-2 unit. On a patched copy the trim bench gave trim_lsb 14.23 mV
  against 14 mV and the fit's vod_unit_mv rose from 12.91 to 14.46 mV (ss_3v0_m40, runs started
  10:34 UTC). Once the logic ran the search, a trim run cost over four minutes, so the fault now
  fails the own row dac_step, the same step on one driver with its bias and cmref: 14.50 mV
  against 14 mV at ss_3v0_m40, 5 s a run (11:02 UTC). The model's own row model_vod_step now
  holds the fitted step to the same limits, and the fault names it as well: 14.458 mV at
  ss_3v0_m40 (model bench on a patched copy, started 14:36 UTC), and the chain run at vcm 2.4
  converged there.
- **The whole-chain run stopped in cmref's PNP under the kept fault.** With the copied DAC unit, the
  model bench's chain run at vcm 2.4 found no operating point ("timestep too small" in xcmref.xq1,
  ss_3v0_m40, 10:36 UTC), as the prbs bench does at the crossings. Without KLU, or at reltol 1e-4,
  the same deck ran. The chain deck keeps the prbs bench's options, so it fails where that bench
  fails, and the case stays under cmref_convergence in the pending list.
- **The open-line record found no bit clock.** The fail-safe measure sized the PRBS7 pattern for its
  source edges as if every bit made an edge, but PRBS7 makes 64 edges in 127 bits, so a record of
  more than about 256 source edges ran out of pattern and stopped with "too few edges to find the
  bit clock" (make model-failsafe on trial parameters at tt_3v3_27, 15:06 UTC, a 1.9 µs record with
  381 edges). The pattern is now sized at two bits for every edge, and the record's tests use a
  record of that length.
- **The code deck found no operating point once the fail-safe came in.** After the fail-safe's
  cells and bias line were merged, benches/model/drv_codes.sp stopped with "timestep too small,
  trouble with xcmref.xq1" at ss_3v0_m40 (model bench, make model-fit, started 15:27 UTC), the
  last point at 25 µA and code 15 after gmin and source stepping failed. The deck held a driver
  with `.options method=gear` alone. It now has `rshunt=1e12`, as every bench with a driver does,
  and every point converges in 7 s (15:36 UTC). The fail-safe line of the bias cell stays open in
  the driver fixture, because the fail-safe's own current is fitted from its own deck.

## Host pins and the solver setting

Every bench that holds a driver or the macro now runs `.options method=gear rshunt=1e12`, with the
logic pins behind 1 kOhm and 0.5 pF and IBIAS from 20 uA with 10 MOhm and 1 pF (benches/host.inc).
Runs are `signoff sim` at one corner unless called hand-run copies, which are the run's own deck
with one change.

- **Wake-up over 200 ns with the host's IBIAS pin.** wakeup was 254.01 ns at ss_3v0_m40 (14:40
  UTC), 214.53 ns at ss_3v0_85, 218.74 ns at ff_3v6_m40 and 191.64 ns at ff_3v6_85 (14:52 to
  14:54 UTC), and 231.57 ns at tt_3v3_27 (15:27 UTC), against 144.46 ns in CI. The bias cell
  shunts IBIAS to VSS in sleep, so at wake the host's 20 uA first charges the pin's 1 pF to the
  diode voltage (1.27 V at ss_3v0_m40), which took about 90 ns, and every bias line waits for it.
  A hand-run copy with 1 fF in place of 1 pF gave 144.04 ns at ss_3v0_m40 (14:50 UTC). The bias
  cell now keeps the pin at its diode voltage in sleep (under Bias and reference).
- **ipd over 2 uA with the host's clock edge.** pd at ff_3v6_85 gave 2.208 uA (15:05 UTC), of
  which 2.188 uA from VDDL, against 1.288 uA with the 200 ps edge straight on CLK. CLK is the only
  pin that moves in that bench, and it now rises in about 1.1 ns (10 to 90 %) through the host's
  1 kOhm and 0.5 pF, so the extra 0.92 uA flows while the slower edges cross the logic's first
  cells. At ss_3v0_m40 ipd is 0.546 uA (15:07 UTC). CLK now stops at the logic's first gate
  (under Logic in the transistor runs).
- **The trim bench found no operating point behind the host's 1 kOhm.** At ss_3v0_m40 the first
  operating point, in tester mode, failed gmin and source stepping with trouble in cmref's Q1, and
  the run took 427 s (14:47 UTC). Hand-run copies of that operating point failed, after 1.5 to 5
  minutes each, with CMP held at 0, with the normal-mode cells, with 100 GOhm shunts, without the
  10 MOhm on IBIAS and with a nodeset of every logic pin (14:51 to 15:18 UTC). With 1 Ohm in place
  of the host's 1 kOhm it converged in 15 s (15:13 UTC). The deck drives the logic pins straight and
  keeps the host's IBIAS and 1 TOhm shunts, and so passes at ss_3v0_m40 in 185 CPU-s (15:23 UTC).
  With the bias cell's new sleep state the same deck behind 1 kOhm still found no operating point
  at ss_3v0_m40 (trim bench, 15:58 UTC). Why the pin resistance stops this operating point is
  open.
- **The wake bench lost its sleep operating point at 1 TOhm.** At tt_3v3_27 the sleep operating
  point failed with trouble in cmref's Q1 (14:52 UTC), also with the nodeset of the sleep line
  (15:20 UTC) and with 1 Ohm pins. In hand-run copies cut to 1 ns (15:22 to 15:24 UTC) it
  converged without both drivers or without both CMFB amplifiers, and failed without driver B
  alone, the receiver or the predrivers, and with 1 GOhm from cmfb_amp's TAIL or SENSE to VSS.
  The deck keeps 100 GOhm shunts (rshunt=1e11) and drops the nodeset, which passes at tt_3v3_27
  (15:27 UTC). With the bias cell's new sleep state a copy at 1 TOhm passed at ss_3v0_m40 and
  still failed at tt_3v3_27 (15:58 UTC). The device inside cmfb_amp is not yet found.
- **vddl_off stopped as VDDL fell.** At the default reltol the lost copy stopped 0.5 us into the
  loss of VDDL, with trouble at a node of the gate netlist (xlost.xctrl.n18, ff_3v6_85, 14:45
  UTC), and the same with RST_N and TRIM_IN3 driven straight (hand-run, 15:25 UTC). With the
  normal-mode cells in both copies it passed (15:26 UTC), so the gate netlist's fall with VDDL is
  the cause. The deck keeps reltol 1e-5 and trtol 1, and a hand-run copy with them passed with
  0.022 uA (15:26 UTC, 131 CPU-s). The nodeset of the late copy's trim latches stays, since it
  picks a latch state, as noted under Bias and reference.
- **The model bench lost $ROOT in a nested include.** With the host models included from the
  driver fixture, drv_codes stopped with "Cannot read environmental variable ROOT" (model bench,
  ss_3v0_m40, 15:10 UTC), because the model's runner puts the path in the deck alone. The decks
  that use the fixture include the host models themselves.
- **The 1 ms power-up stopped in both orders.** `make powerup-slow` at ss_3v0_m40 (15:30 UTC,
  174 CPU-s for both orders, 92 s of wall time) stopped with "timestep too small" in cmref's Q1 at
  1.777 ms with VDD first, while VDDL ramped, and at 2.0005 ms with VDDL first, at the SLEEP edge.
  The 1 us ramps of CI pass in both orders at ss_3v0_m40 and ff_3v6_85 (14:43 and 15:03 UTC).
  Hand-run copies with blocks taken out (15:33 to 15:39 UTC) named two blocks. With VDDL first
  the run passed without the CMFB amplifiers, as the wake bench's sleep operating point does.
  With VDD first it still stopped without the CMFB amplifiers, without driver B or with the logic
  replaced by wires, and passed without both drivers or without both predrivers. The devices
  inside cmfb_amp and drv_predrv were not found. With the bias cell's new sleep state, which keeps
  IBIAS and its 1 pF at the diode voltage in sleep, the same target repeated PRBS7 with no error in
  both orders (`make powerup-slow`, started 16:08 UTC, both runs ended 16:12 UTC).

## First CI run with the fail-safe

The CI run of c6f1af1 (16:34 UTC, stopped by hand during the planted faults) met every fail-safe
row but lost these runs, each fixed or listed as below. Runs are `signoff sim` at one corner.

- **The trim search stopped at a clock edge at tt_3v3_27.** ngspice gave "timestep too small,
  trouble with node cmp" 70.5 ns into the search, and at ss_3v0_m40 as well. The host's 10 MΩ on
  IBIAS takes 0.6 % of the bias current, which put |VOD| at code 8 at 349.74 mV, 0.26 mV under the
  tester's 350 mV. The bench's comparator, a tanh 2 mV wide, then held CMP between levels while
  the synchroniser's first flop clocked it. A digital comparator (XSPICE bridges) passed tt_3v3_27
  and found no operating point at ss_3v0_m40 (17:05 and 17:17 UTC), and the tanh on a filtered
  |VOD| passed ss_3v0_m40 and stopped at tt_3v3_27 at the same edge (17:15 UTC). The comparator
  now has 2 mV of hysteresis through a 1 ns feedback pole, as a tester's comparator has, and all
  five corners pass (17:21 UTC). Where code 8 lies within 1 mV of 350 mV (tt_3v3_27, ff_3v6_m40,
  ff_3v6_85) the search keeps the comparator's first decision and ends on code 7, which the trim
  judge accepts, since it takes either decision within 2 mV of 350 mV.
- **dyncm found no operating point at four corners.** With the inputs in data state 0 before the
  first edge the operating point failed at every corner but tt_3v3_27 (trouble named in cmref's Q1).
  Copies at ss_3v0_m40 with 0 pF (17:09 to 17:12 UTC) converged without the fail-safe cell,
  failed with the predrivers' force input tied low, failed with a 10 MΩ bleed on the fail-safe
  comparator's diode node, and without the pull-ups converged at ff_3v6_85 and failed at
  ss_3v0_m40. No single device was found. Starting in data state 1 the deck converges at the four
  other corners (17:19 UTC) and fails at tt_3v3_27 (17:16 UTC), so dyncm now starts in state 1 and
  tt_3v3_27 stays unmeasured, listed in `signoff/pending`.
- **The model's chain run found no operating point at tt_3v3_27 and vcm 2.4** with KLU. The chain
  deck now uses the default solver, and the model bench at tt_3v3_27 passes at about the same CPU
  time (103 s of ngspice, 17:15 UTC).
- **One hysteresis sample stopped.** Sample 3 at ff_3v6_m40 and vcm 2.4 stopped 3.2 µs into the
  triangle with trouble at node ibias, once the bias cell's mirror gates had moved off that node and
  left it with the diode alone. The hyst bench now drives IBIAS through the host model with 1 pF
  on the pin, and all ten samples there pass (17:06 UTC). In the next CI run (5e5623a, 17:22 UTC)
  sample 8 at ff_3v6_m40 and vcm 0.2 stopped in the same way at 1.12 µs. The bench had no shunts.
  With the common 1 TΩ shunts added, all ten samples there passed (17:43 UTC), but the whole sweep
  then stopped three other runs, sample 4 at ss_3v0_m40 and vcm 1.2 among them, with trouble at
  node xrx.tsb (17:44 UTC). The bench is back without shunts, and the stopped sample stands in
  `signoff/pending` after these three attempts.
- **A shorter power-up stopped.** To save CPU time the powerup bench was tried with one PRBS7 period
  from 200 ns after SLEEP falls in place of two from 10 ns. Order 1 at ss_3v0_m40 then stopped
  48 ns into the wake with trouble in cmref's Q3 (17:08 UTC), while order 0 passed. The bench keeps
  its two periods.
- **A code sweep found no operating point.** benches/dev/trim_sweep.sp, run by `make plots` on the
  default solver, stopped at ff_3v6_m40 with 20 µA ("timestep too small" at the initial time
  point, trouble named in cmref's Q1, 18:21 UTC), while the other 14 points passed. With KLU that
  point converged (18:27 UTC), and the sweep now runs with KLU, all 15 points passing (18:31 UTC).

## Operating points and the one bench setting

Every bench now runs exactly `.options method=gear rshunt=1e12` on the default solver, with the
host pin models, and a maximum step where the bench needs one. Runs are `signoff sim` at one
corner on 2026-12-25 unless named otherwise, and hand-run copies are the run's own deck with one
change.

- **The hysteresis benches stop at the trip with the common setting.** With
  `.options method=gear rshunt=1e12` alone and the 4 ns maximum step, 5 of the 10 mismatch samples
  of the hyst bench at ff_3v6_m40 and vcm 0.2 stopped with "timestep too small" at the first or
  second trip (20:58 UTC), and samples at tt_3v3_27, ss_3v0_m40 and ff_3v6_85 stopped the same way
  (21:02 to 21:05 UTC). The trouble is named at node ibias. Three attempts were recorded.
  1. A smaller maximum step: 2 ns stopped 6 of 10 samples there and 1 ns stopped 1 of 10 (21:00
     to 21:03 UTC). With 0.5 ns and a triangle cut to ±60 mV, 149 of the 150 runs of the
     hysteresis row passed, and sample 10 at tt_3v3_27 and vcm 1.2 stopped at its first trip
     (21:10 to 21:24 UTC).
  2. Replacing parts in place at ff_3v6_m40, vcm 0.2 and 1.2 with the 4 ns step (21:04 to 21:22
     UTC): 1 fF or 10 pF in place of the host's 1 pF on IBIAS, the bias cell's pass device as
     1 Ω, the receiver's bias line from an ideal 20 µA sink or held by an ideal 2.45 V source,
     both predrivers taken out, rx_core's schematic in place of its extraction, and 50 fF more on
     the stage-1 nodes s1a and s1b. Every copy still stopped in 4 to 9 of its 10 samples, and the
     node named moved to i_rx, inp or xrx.tc0. Without the cross-coupled pair MF1 and MF2 no run
     stopped (and none tripped). So the stall comes with the regeneration of the stage-1 latch,
     in the kit's compiled PSP 103 model, and not from the bias chain that ngspice names.
  3. Other tolerances with the 4 ns step: trtol 1, abstol 10 pA, both, or no shunts each still
     stopped 2 to 8 of 10 samples, and reltol 1e-4 stopped 11 of 30 at ff_3v6_m40 (21:06 to
     21:18 UTC). reltol 1e-4 with a 0.5 ns step passed all 60 runs at ff_3v6_m40 and tt_3v3_27,
     the stopped sample among them (21:19 to 21:25 UTC), and with a 1 ns step all 150 runs of the
     hysteresis row (21:26 to 21:35 UTC, 17 CPU-minutes), with trip points within 0.03 mV of the
     default tolerance.

  The hyst and rx_hyst decks keep reltol 1e-4 with a 1 ns maximum step, the one exception to the
  common setting, which the bench-options test prints. The model bench's rx_trip deck, the same
  receiver on a shorter triangle, stopped the same way at tt_3v3_27 and vcm 0.2 and at ff_3v6_m40
  and vcm 1.8 on the common setting (model bench, 22:44 UTC), and takes the same exception. The triangle now spans ±60 mV, since every
  trip point of those runs lies within ±32 mV.
- **Nodes with no level in sleep.** The operating-point sweep found no sleep operating point at
  tt_3v3_27 (21:01 to 21:14 UTC), and comparing converged sleep operating points at 100 GΩ and
  100 TΩ shunts (20:50 to 20:53 UTC, and the sweep's sleep run at ss_3v0_85, 21:17 UTC) moved
  these nodes by far more than 50 mV: drv_core's TOP (0.23 to 1.42 V), PSRCBASE (1.48 to 3.26 V),
  the PSRC nodes, PREF_X, PCOPY_X, PBUS_X, PNBUS_X, PCASB and NCASB; the predriver's stack nodes;
  the fail-safe's DR, DI, CS, NM and its bias line (0.16 to 0.27 V); the bias cell's NORMID
  (0.78 V) and its mirror and boost mid nodes; and the PD shifter's keeper stack nodes KP1 to KP4
  (2.7 V). Each sits between devices that sleep turns off. Each is now pulled to a rail by a
  minimum device on PD_H or PDB_H (on OFF_H and ON_H in the predriver, so that the force is
  covered as well). TOP goes to VDD, so the switch wells stay reverse biased wherever the lines
  sit, and PCASB goes high, since low would open a path through MPBUS. Afterwards no node of
  those cells moves by more than 20 mV (20:52 to 20:53 UTC). The wake bench now runs on the
  common setting at every corner (wake-up 86.65 to 144.05 ns, 20:53 to 21:36 UTC), ipd is
  0.528 µA at ff_3v6_85 (21:28 UTC), and the sweep's sleep runs converge at every corner.
- **The fail-safe's input branch carried only leakage below V_T.** Equal sinks of 0.3 µA on DI
  and DR, from the splitter, now bias both mirror diodes at every input level and cancel at X.
  MS2 went from 4 to 3.4 µm, so MS1 keeps its 16 µA and V_T moved by less than 1 mV
  (fs_threshold, 21:31 to 21:37 UTC).
- **Data state 0 found no operating point with the fail-safe's force wired to the drivers.**
  After the sinks, the operating-point sweep still lost 13 of its 15 normal-mode runs in data
  state 0 and the tester-mode and lines-open runs at four corners (21:36 to 21:45 UTC). The
  operating points themselves are right: where ngspice's transient fallback found them, both
  outputs were in state 0 and FAILSAFE low. Hand-run copies at tt_3v3_27 and vcm 1.2 converged
  with FS_H tied low at both drivers and with the hysteresis taps fixed, and failed with cmref
  ideal, driver B taken out, a nodeset on the CMFB sink gates, a nodeset of FS_H low in the macro,
  a weak pull-up on X, or 200 kΩ across the tap switch (21:55 to 22:07 UTC). The comparator made
  X low on open lines, so with its mirrors and bias line unbiased, as at the start of gmin and
  source stepping, FS_H read open lines and forced both bridges to state 1. The solver's path then
  had to flip 7 mA of bridge current as the bias came up, which it could not follow where the
  data is in state 0. The comparator's mirrors are now crossed, so that the input-pair current
  pulls X up and the reference current pulls it down, X goes through two inverters to FS_H, and
  sleep pulls X low with an NMOS. An unbiased comparator reads connected lines, at a solver's
  start and for a moment at every wake. With this alone, 39 of the 45 sweep runs converged (22:12
  to 22:20 UTC), but the prbs bench at ss_3v0_m40 and the model bench's whole-chain run there
  found no operating point at all (22:38 to 22:45 UTC), because the bridge now followed the
  receiver from its unbiased state and had to flip where the data is in state 1.
- **An undecided receiver put the bridge between states.** With the lines open the pins sit at
  one voltage, and the solver finds the receiver at its balance point with both outputs equal
  (both low at tt_3v3_27 and ff_3v6_m40, both high at ss_3v0_m40), as they are at the start of
  every solver path. The predriver then turned on both top or both bottom switches, and the force
  or the data had to pull the bridge out of that late on the path (operating-point sweep,
  lines open, 22:21 to 22:31 UTC). In hand-run copies at tt_3v3_27 (22:24 to 22:36 UTC), FS_H held
  high, the receiver outputs held in state 1, or 0.2 mV in series with INP each converged. The
  predriver now forces state 1 while IN and INB are equal, through a NOR with a weak pull-up and
  a NAND with a weak pull-down, each with 150 fF, so the overlap at a data edge passes and only a
  receiver that stays undecided is caught. A real receiver at its balance point can no longer
  short the bridge either. With the crossed comparator, 43 of the 45 sweep runs converged by
  gmin stepping (22:57 to 23:01 UTC), and the prbs bench passed at every corner (23:14 to 23:21
  UTC). The extra gate load on the receiver outputs added 40 to 60 ps to tpd (2.72 ns at
  ss_3v0_85, vcm 0.2, against 2.66 ns). A first version that caught only the both-low case left
  ss_3v0_m40 open (22:39 UTC), and always-on weak loads on the data inputs lost two more sweep
  runs and were taken out (22:45 to 22:50 UTC).
- **Normal mode at ss_3v0_m40 and vcm 2.4 still needs the transient fallback.** In data state 0
  the sweep finds no operating point, and state 1 and the prbs bench there converge only by the
  transient fallback (22:57 to 23:21 UTC). The pins sit at 2.35 and 2.45 V, within 0.25 V of the
  fail-safe's threshold at VDD 3.0 V. A copy converged only with both the receiver outputs and
  FS_H held ideal, not with either alone (22:52 to 22:54 UTC), and a nodeset of 0.9 V on the CMFB
  sink gates inside the driver converged state 1 but not state 0 (22:55 UTC). The failsafe bench
  at that corner and vcm 2.4 finds no operating point either since the predriver's force came in
  (23:14 to 23:30 UTC, and the CI runs of 5d45758 and 4c6d129), while it converges at the
  crossing ss_3v0_m40_bcs. These runs stand in `signoff/pending` with these attempts and those
  above.
- **The trim search stopped behind the host's 1 kΩ.** With the logic pins behind host_logic, the
  tester-mode operating point now converges at ss_3v0_m40 (trim bench, 22:00 UTC), but the search
  transient stopped with "timestep too small" 0.7 to 1.1 ns after a clock edge: at tt_3v3_27
  (261 ns, 22:12 UTC), and with the search's maximum step cut to 0.5 ns at tt_3v3_27 and
  ff_3v6_m40 (22:17 UTC) and to 0.2 ns at ss_3v0_m40 and ss_3v0_85 (22:29 UTC). reltol 1e-4 ran
  past 5 minutes of CPU at tt_3v3_27 and was stopped. The CLK edge through 1 kΩ and 0.5 pF takes
  about 1 ns, and each stall follows the edge into the logic's clock gate and flops. The trim bench
  models production, so its pins are now driven through the tester's 50 Ω channels (host_tester
  in benches/host.inc) with the same pin capacitance, and all five corners pass (22:31 to 22:40
  UTC). The host's 1 kΩ stays on every other bench, the operating-point sweep's tester-mode run
  among them.
- **ls_keeper stopped at a PD edge at one crossing.** On the common setting, with PD behind the
  host's 1 kΩ, ls_keeper at ff_3v6_m40_wcs stopped with "timestep too small" 3 ns after PD fell,
  named in cmref's Q1 (make crossings, 23:36 UTC). With a 5 ns maximum step in place of 20 ns it
  passes there (23:46 UTC), so the deck now sets 5 ns.
- **vddl_off stopped after the loss of VDDL.** On the common setting with its default 1 µs
  maximum step, the lost copy stopped with "timestep too small" 7.8 µs after VDDL fell, named in
  cmref's Q1 (CI run of 5d45758, 23:54 UTC), after the predriver's force on equal receiver
  outputs came in. With a maximum step of 0.5 µs or 0.2 µs it passes with 0.035 µA and 0.0016 µA
  into each held output (00:17 to 00:22 UTC on 2026-12-26), so the deck sets 0.5 µs.
- **The failsafe bench stopped at the trip.** At ff_3v6_85 and vcm 2.4 with its 1 ns maximum
  step, it stopped with "timestep too small" at 542.9 ns, as the fail-safe tripped (21:41 UTC).
  With 0.5 ns it passes (21:56 UTC), and the deck now sets 0.5 ns.
- **The prbs bench lost an operating point with KLU.** After the sleep pulls, prbs at ss_3v0_m40
  and vcm 0.2 with the deck's KLU found no operating point at either rate (21:41 UTC), where it had
  converged before them (21:43 UTC). The same deck on the default solver passes both rates (21:44
  and 21:46 UTC), and the deck no longer names KLU.
