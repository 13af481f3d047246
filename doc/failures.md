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
  30 mV. Any change to the stage-1 loads or cross pair needs the whole hyst sweep again.
- **Input offset larger than planned.** The trip-point midpoint has a sigma of 7 to 17 mV over the
  hyst bench's mismatch samples, against the ±3 mV the plan assumed, worst at vcm 0.2 where only
  the P pair conducts. The hysteresis row and a 100 mV input are not affected. The likely sources
  are the small front-end diodes and the NMOS mirrors, which need more gate area. This is open.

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
- **The drift sweep could read a stale table.** `benches/trim_drift.py` reused its run folders, so
  a run that wrote no table would have been judged on the last one. Each run now deletes its table
  before ngspice starts.
- **A pending row covered nothing.** The hysteresis row is judged on the schematic until rx_core is
  drawn, and it is met there, so its pending row failed the CI run on commit ebbe0dc. The row was
  removed, and the layout stays listed as rx_core_layout.
