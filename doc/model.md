# Real-number model

The model in `model/enarep.sv` stands in for the transistors wherever a record is too long for CI.
enarep_analog holds the analog macro, and enarep puts enarep_ctrl in front of it. Every parameter is
fitted at each corner from block runs of the transistor netlists, and the model's delay is compared
with a whole-chain transistor run at that same corner on every CI run.

## Equations

The pins are real signals in volts, IBIAS and the supply current in amperes, and time in
nanoseconds. The model advances in steps of 5 ps (10 ps for the long records).

**Receiver.** Past the trip point of its present state the receiver integrates its overdrive,
clamped at zero, and flips when the area reaches A. In the low state the overdrive is VID - V_up, in
the high state V_down - VID. The flip reaches the driver after a fixed delay t_rx. A larger input
reaches A sooner, so the delay falls with amplitude, and since the area restarts from zero the
receiver keeps no memory of earlier bits. The transistors keep little, since their delays over a
32-bit PRBS stretch spread by 15 to 24 ps in the runs below. V_up, V_down, A and t_rx are fitted for
each edge direction at five common modes (0.2, 0.7, 1.2, 1.8 and 2.4 V) and taken linearly between
them.

**Driver.** After a further delay t_drv the driver's target becomes ±|VOD| with

    |VOD| = u · (N + code) · (IBIAS / 20 µA)^k

and both outputs move to VOCM ± VOD/2 with the time constant τ. Outputs A and B are the same.

**Sleep and wake.** With PD high the outputs go to 0 V and the supply current is I_pd. After PD
falls the outputs stay at rest, then settle with τ from the time that puts VOCM inside its 60 mV
window exactly t_wake after PD.

**Fail-safe.** Awake, each pin sources (VDD − v_pin)/R_pu, and nothing in sleep. The detector
compares the pins' common mode with V_T = VDD − D·IBIAS/20 µA while FAILSAFE is low, and with
V_T − H once it has tripped. FAILSAFE rises t_det after the common mode passes V_T upward, and falls
t_rel after it passes V_T − H downward. The drivers take data state 1 a time t_force after FAILSAFE
rises and follow the receiver again t_unforce after it falls. A crossing back before a change is due
cancels that change. In sleep FAILSAFE is low and the detector starts again untripped.

The model's pins are voltages, so the pull-ups act only through what drives the pins. The
testbench `model/analog_tb.sv` can play the far-end source instead of the pins. The source then
reaches each pin through 50 Ω and a switch that stands for the cable, with 100 Ω across the pins and
C_pin on each, and the testbench integrates both pin nodes with the model's pull-up currents.

**Supply current.** Awake, IDD = (I_fixed + 2·(I_drv + code·I_code))·IBIAS/20 µA + I_fs plus both
pull-up currents, plus a charge Q for every data edge spread over 10 ns.

| parameter | meaning | fitted from |
|---|---|---|
| rx_trip_up_mv_n, rx_trip_down_mv_n | trip points V_up and V_down at point n | rx_trip |
| rx_area_rise_mvns_n, rx_area_fall_mvns_n | overdrive area A | rx_delay |
| rx_delay_rise_ns_n, rx_delay_fall_ns_n | fixed receiver delay t_rx | rx_delay |
| drv_delay_rise_ns, drv_delay_fall_ns | driver delay t_drv | drv_wake |
| drv_tau_ns | output time constant τ | drv_wake |
| vod_unit_mv, vod_units, vod_bias_exponent | u, N and k | drv_codes |
| vocm_v | VOCM | drv_codes |
| wake_ns | t_wake | drv_wake |
| idd_fixed_ma, idd_drv_ma, idd_drv_code_ua | I_fixed, I_drv, I_code | drv_codes, rx_delay |
| edge_charge_pc | Q | drv_wake, rx_delay |
| ipd_ua | I_pd | drv_wake, rx_trip |
| fs_pullup_kohm | R_pu | fs_trip |
| fs_drop_v, fs_hyst_mv | D and H | fs_trip |
| fs_detect_ns, fs_release_ns | t_det, t_rel | fs_trip |
| fs_force_ns, fs_unforce_ns | t_force, t_unforce | fs_trip, drv_wake |
| fs_idd_ua | I_fs, the fail-safe's own current | fs_trip |

## Fit

`model/fit.py` is the command of the model bench. At each corner it runs these decks one after
another through the corner's header, then writes `params.txt` in its run folder.

| deck | holds | gives |
|---|---|---|
| benches/model/rx_trip.sp | rx_core alone, two predrivers as load, VID triangle of ±30 mV at 0.1 mV/ns, then sleep | trip points, rx_core's sleep current |
| benches/model/rx_delay.sp | the same, six edges at 400 Mb/s of 100 and 200 mV, 300 ps edges through 50 Ω | delays to rx_core's output, its edge time, its supply charge |
| benches/model/drv_codes.sp | one driver with bias and cmref, static data | \|VOD\|, VOCM and currents at codes 0, 8 and 15 and at 15, 20 and 25 µA |
| benches/model/drv_wake.sp | one driver with bias, cmref and the PD shifter, 200 MHz clock at rx_core's edge time | wake time (as the wake bench measures it), sleep current, driver delay and τ, supply charge |
| benches/model/fs_trip.sp | failsafe and ls_down with the bias cell, the common mode of both pins through 50 Ω each: held at 0.2 V and VDD − 0.6 V, a ramp of 20 mV/µs to VDD − 0.2 V and back, then a step to VDD − 0.1 V and back | pull-up current, both thresholds, the delays to FAILSAFE and to FS_H, the cell's current |
| benches/model/chain.sp | the whole enarep, the first 32 bits of the prbs bench's PRBS7, both outputs | delay of every edge, supply current |

The trip points from the triangle include the lag of the receiver on a slow ramp. The fit takes the
model's own lag on that triangle off them, so the model gives the measured trip points when it runs
the same triangle. The two amplitudes fix A and t_rx for each edge direction. The driver's τ comes
from the zero crossing, the 80 % point and the level at the next edge of each output edge.

R_pu is the mean of (VDD − v_pin)/I over both pins at 0.2 V and VDD − 0.6 V. The fail-safe's
thresholds are read where FAILSAFE switches on the ramp, less the ramp's slope times the model's
own delay, so the model switches where the cell does on that ramp. The delays run from the step's
crossings of those thresholds to FAILSAFE. FS_H forces the predrivers without ls_down, so t_force is
the time from FAILSAFE to FS_H plus the driver delay t_drv, and it is negative where ls_down is
slower than the driver.

## Agreement with the transistors

The model runs in Icarus on the same 32 bits at 0.2, 1.2 and 2.4 V, and the delay of every edge is
measured in the same way on both runs, from VID crossing zero at the pins to VOD crossing zero. The
transistor runs hold the extracted rx_core with every other block on its schematic. The table comes
from `make model-fit` on commit e9f210e (the model bench at every corner, started 15:27 UTC on
2026-12-25). In that run the code deck at ss_3v0_m40 found no operating point, and that corner was
rerun alone once the deck had its shunt (started 15:36 UTC, see the failure notes). Delays are the
largest over the stretch, and the error is the worst of any edge on either output. The supply
current is at 1.2 V, 400 Mb/s and code 8.

| corner | tpd, transistors, 0.2 / 1.2 / 2.4 V (ns) | tpd, model (ns) | model_tpd | IDD transistors / model (mA) | ngspice CPU (s) | of it fs_trip (s) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 2.217 / 2.061 / 2.029 | 2.246 / 2.087 / 2.057 | 2.70 % | 10.72 / 10.63 | 100 | 2.3 |
| ss_3v0_m40 | 2.189 / 2.024 / 2.012 | 2.209 / 2.046 / 2.031 | 2.63 % | 10.38 / 10.29 | 139 | 4.0 |
| ss_3v0_85 | 2.683 / 2.519 / 2.513 | 2.761 / 2.598 / 2.592 | 4.77 % | 10.30 / 10.24 | 92 | 2.1 |
| ff_3v6_m40 | 1.869 / 1.717 / 1.701 | 1.901 / 1.745 / 1.726 | 3.99 % | 10.98 / 10.85 | 104 | 2.4 |
| ff_3v6_85 | 2.269 / 2.119 / 2.109 | 2.312 / 2.159 / 2.147 | 4.62 % | 10.99 / 10.87 | 96 | 2.3 |

The fail-safe deck adds 2.1 to 4.0 CPU-s to a run of the bench, the most at ss_3v0_m40. The error
still changes sign with the edge direction and the corner, and the transistors' own delays spread
by 15 to 24 ps over the stretch at each common mode. The split between rx_core's output and the
driver is the likely cause, since the fit drives the driver with a clean ramp of rx_core's mean
edge time.

Fitted values at each corner (same runs):

| parameter | tt_3v3_27 | ss_3v0_m40 | ss_3v0_85 | ff_3v6_m40 | ff_3v6_85 |
|---|---|---|---|---|---|
| V_up / V_down at 1.2 V (mV) | 12.5 / -12.5 | 13.5 / -13.2 | 12.4 / -12.1 | 13.2 / -13.2 | 9.7 / -9.8 |
| A rise / fall at 1.2 V (mV ns) | 36.2 / 34.7 | 30.6 / 36.5 | 41.1 / 52.6 | 28.2 / 26.5 | 40.7 / 36.2 |
| t_rx rise / fall at 1.2 V (ns) | 0.97 / 0.89 | 0.90 / 0.90 | 1.11 / 1.13 | 0.85 / 0.76 | 1.03 / 0.94 |
| t_drv rise / fall (ns) | 0.24 / 0.22 | 0.27 / 0.26 | 0.41 / 0.39 | 0.10 / 0.09 | 0.21 / 0.20 |
| τ (ns) | 0.53 | 0.53 | 0.53 | 0.53 | 0.53 |
| u (mV), N | 13.02, 19.03 | 12.91, 19.03 | 12.88, 19.09 | 13.16, 19.02 | 13.12, 19.04 |
| k | 0.978 | 0.983 | 0.970 | 0.972 | 0.975 |
| VOCM (V) | 1.200 | 1.201 | 1.195 | 1.203 | 1.195 |
| t_wake (ns) | 100.4 | 130.4 | 110.6 | 95.3 | 90.4 |
| I_pd (µA) | -0.03 | -0.12 | -0.09 | 0.04 | 0.09 |
| R_pu (kΩ) | 170.3 | 185.8 | 190.3 | 151.2 | 154.8 |
| D (V), V_T at the corner's VDD (V) | 0.374, 2.926 | 0.405, 2.595 | 0.413, 2.587 | 0.338, 3.262 | 0.342, 3.258 |
| H (mV) | 50.8 | 53.5 | 55.2 | 46.4 | 47.9 |
| t_det / t_rel (ns) | 32.7 / 36.4 | 29.6 / 36.4 | 32.9 / 44.7 | 32.3 / 31.3 | 36.6 / 37.3 |
| t_force / t_unforce (ns) | -0.31 / -2.42 | -0.87 / -3.34 | -0.80 / -3.41 | -0.00 / -1.89 | 0.18 / -2.09 |
| I_fs (µA) | 19.9 | 19.8 | 19.8 | 20.1 | 20.0 |

## Records

These run on the model through `make model-records`, and are not part of CI. Each table is written
to build/model/ by its target. The PRBS15, trim and hysteresis records ran on the fits of the model
bench started 10:39 UTC on 2026-12-25, before the fail-safe was added, and the open-line record on
the fits above.

### PRBS15

The model runs one period of PRBS15 (x^15 + x^14 + 1, seed all ones) at 1.2 V common mode, 100 mV at
the pins with the prbs bench's 300 ps edges. Bits after the seed's run of 15 ones are checked on
both outputs at the bit centres after the median delay, and the delays are those of every checked
edge.

| corner | rate (Mb/s) | bits checked | errors A | errors B | tpd least (ns) | tpd largest (ns) |
|---|---|---|---|---|---|---|
| tt_3v3_27 | 400 | 32752 | 0 | 0 | 1.984 | 2.082 |
| tt_3v3_27 | 622 | 32752 | 0 | 0 | 1.959 | 2.082 |
| ss_3v0_m40 | 400 | 32752 | 0 | 0 | 1.991 | 2.059 |
| ss_3v0_m40 | 622 | 32752 | 0 | 0 | 1.966 | 2.059 |
| ss_3v0_85 | 400 | 32752 | 0 | 0 | 2.440 | 2.605 |
| ss_3v0_85 | 622 | 32752 | 0 | 0 | 2.411 | 2.606 |
| ff_3v6_m40 | 400 | 32752 | 0 | 0 | 1.629 | 1.740 |
| ff_3v6_m40 | 622 | 32752 | 0 | 0 | 1.602 | 1.741 |
| ff_3v6_85 | 400 | 32752 | 0 | 0 | 2.003 | 2.153 |
| ff_3v6_85 | 622 | 32752 | 0 | 0 | 1.975 | 2.153 |

No bit was wrong. At 622 Mb/s a bit lasts about three output time constants, so an edge after a
single bit starts from a level short of its final value, and the least delay falls by 25 to 29 ps.
The model has no noise or jitter, so these runs show the delay spread and the settling between bits,
not a bit-error rate. The table comes from `make model-prbs`, started 10:50 UTC, which took 912
CPU-s for the ten runs.

### Trim against bias error

The table comes from `make model-trim`, started 10:50 UTC (145 CPU-s together with the hysteresis
record). The four-step search of the production procedure runs on the model's mean |VOD| of output A
in both data states, at each corner's own parameters, with IBIAS off by the share shown. The model
has no separate tester conditions, so unlike the trim bench it searches and holds at the same
corner. Each cell is the code found and the |VOD| held.

| corner | -25 % | -12.5 % | 0 | +12.5 % | +25 % |
|---|---|---|---|---|---|
| tt_3v3_27 | 15, 334.4 mV | 11, 343.1 mV | 7, 338.9 mV | 4, 336.4 mV | 2, 340.6 mV |
| ss_3v0_m40 | 15, 332.9 mV | 11, 340.9 mV | 8, 349.0 mV | 5, 347.6 mV | 2, 336.7 mV |
| ss_3v0_85 | 15, 332.1 mV | 11, 340.4 mV | 8, 348.8 mV | 5, 347.7 mV | 2, 337.2 mV |
| ff_3v6_m40 | 15, 338.6 mV | 11, 347.0 mV | 7, 342.5 mV | 4, 339.7 mV | 2, 343.6 mV |
| ff_3v6_85 | 15, 337.3 mV | 11, 345.9 mV | 7, 341.6 mV | 4, 339.0 mV | 2, 343.1 mV |

Every held |VOD| lies between 332 and 349 mV, inside 300 to 400 mV. At -25 % the search ends at code
15, the last code, so a larger bias error would not trim in.

### Hysteresis against common mode

The table comes from `make model-hyst`, started 10:50 UTC. The model runs the triangle of rx_trip
(±30 mV at 0.1 mV/ns), and the trip points are read where VOD crosses zero. Values are in mV,
without mismatch.

| corner | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 | 2.2 | 2.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 32.4 | 32.1 | 31.7 | 31.4 | 31.0 | 30.6 | 30.4 | 30.3 | 30.1 | 30.8 | 31.5 | 32.1 |
| ss_3v0_m40 | 34.2 | 33.9 | 33.5 | 33.1 | 32.7 | 32.2 | 32.2 | 32.2 | 32.2 | 32.7 | 33.2 | 33.7 |
| ss_3v0_85 | 33.3 | 32.8 | 32.3 | 31.8 | 31.4 | 31.0 | 31.9 | 32.8 | 33.6 | 34.4 | 35.2 | 36.0 |
| ff_3v6_m40 | 33.1 | 32.8 | 32.5 | 32.2 | 31.7 | 31.3 | 31.1 | 30.9 | 30.8 | 30.6 | 30.4 | 30.2 |
| ff_3v6_85 | 26.8 | 26.6 | 26.3 | 26.0 | 25.7 | 25.4 | 25.3 | 25.2 | 25.1 | 25.2 | 25.4 | 25.6 |

At the fitted common modes (0.2, 0.7, 1.2, 1.8 and 2.4 V) the model lies 0.1 to 0.2 mV above
rx_core's own runs (at tt_3v3_27 those gave 32.2, 31.5, 30.5, 30.0 and 32.0 mV), because VOD crosses
zero a driver delay after rx_core's output. Between those points the model only interpolates, so the
record shows no feature narrower than the spacing of the fit. Every value lies inside 15 to 45 mV,
the lowest being 25.1 mV at ff_3v6_85.

### Open lines

The far-end source sends PRBS7 at 400 Mb/s through 50 Ω per side, 200 mV open so that the pins see
100 mV across 100 Ω, at 0.2 and 2.4 V common mode. The lines open at 300 ns for 1.2 µs and are then
reconnected with the pattern running. Each pin carries 2 pF, and the runs are repeated with 0.5 pF.
Detection is the time from the opening to FAILSAFE high with |VOD| of both outputs at least 250 mV
in data state 1, and release is the time from reconnection to FAILSAFE's last fall. Bit errors are
counted on both outputs from 100 ns after reconnection, with the measure of the fail-safe benches.
The table comes from `make model-failsafe` on the fits above (started 15:39 UTC, 119 CPU-s for the
twenty runs).

| corner | common mode (V) | detection, 2 pF (ns) | release (ns) | bits checked | errors A | errors B | FAILSAFE rises before opening | detection, 0.5 pF (ns) |
|---|---|---|---|---|---|---|---|---|
| tt_3v3_27 | 0.2 | 753.2 | 36.4 | 116 | 0 | 0 | 0 | 212.6 |
| tt_3v3_27 | 2.4 | 331.4 | 36.5 | 116 | 0 | 0 | 0 | 107.3 |
| ss_3v0_m40 | 0.2 | 747.8 | 36.4 | 116 | 0 | 0 | 0 | 209.1 |
| ss_3v0_m40 | 2.4 | 175.4 | 36.5 | 116 | 0 | 0 | 0 | 66.0 |
| ss_3v0_85 | 0.2 | 761.4 | 44.7 | 116 | 0 | 0 | 0 | 215.0 |
| ss_3v0_85 | 2.4 | 175.2 | 44.8 | 116 | 0 | 0 | 0 | 68.5 |
| ff_3v6_m40 | 0.2 | 731.5 | 31.3 | 116 | 0 | 0 | 0 | 207.8 |
| ff_3v6_m40 | 2.4 | 416.6 | 31.3 | 116 | 0 | 0 | 0 | 129.1 |
| ff_3v6_85 | 0.2 | 748.3 | 37.4 | 116 | 0 | 0 | 0 | 215.4 |
| ff_3v6_85 | 2.4 | 424.7 | 37.4 | 116 | 0 | 0 | 0 | 133.6 |

Every detection lies within 1 µs and no bit is wrong after reconnection. From 0.2 V the pins rise
with τ = R_pu·C_pin for 1.9 to 2.3 time constants, so the larger R_pu of the slow corners is offset
by their lower V_T. From 2.4 V the 3.0 V corners detect soonest, since V_T lies only 0.19 V above the
common mode there. The model's open pins rise toward VDD itself, with no leakage, so the model can be
early where V_T lies close to the cell's open level.

## Limits

- The wake time comes from the driver path alone. rx_core and the second driver are not in that run,
  and at ss_3v0_m40 the fit gives 130.5 ns where the wake bench gives 144.5 ns on the whole macro
  (README, CI run of 83141ea). The wakeup row is judged on the transistors only.
- In sleep the outputs go to 0 V with τ. The real outputs are high impedance and drift with the
  far-end load.
- The model has no noise, no jitter and no mismatch, and outputs A and B are identical.
- A slow ramp sets the trip points. The clamped integrator makes the receiver's lag on a ramp grow
  with the square root of the slope, while rx_core moved its trip point by 0.45 mV between 0.1 and
  0.05 mV/ns (rx_trip, ss_3v0_m40, vcm 1.2, 10:02 UTC) where the model moves it by about 0.8 mV.
- |VOD| compresses at 25 µA and code 15 at the slow corners (the driver's headroom), which the power
  law does not follow. The worst point is 6.0 mV off at ss_3v0_m40 and 3.0 mV at ss_3v0_85, and the
  other corners are within 0.4 mV.
- I_pd includes the current of the shunts from every node to ground (100 GΩ in the fits recorded
  here, some nanoamperes, and 1 TΩ since), and leaves out the level shifters of the trim bits.
- Since the fail-safe cells came in, the fit gives I_pd of -0.12 to 0.09 µA, negative at three
  corners, so the model's sleep current is not yet right.
- The fail-safe's delays come from steps of 0.3 to 0.5 V across the thresholds, while open lines
  cross V_T at under 1 mV/ns. The comparator is slower at small overdrive, which the model leaves
  out. Its thresholds and pull-ups carry no mismatch, so VID stays at zero while the lines are open.
