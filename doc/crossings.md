# Crossings

The locked corners pair slow transistors with low supply and worst-case passives, and fast
transistors with high supply and best-case passives. We ran each block's shortest bench and the
operating-point sweep of the whole macro once at the crossings that the ranges also allow, then
the whole macro's prbs, trim and failsafe benches at the two worst of them. `make crossings` runs them from `crossings/crossings.toml`, outside CI.
That configuration includes `signoff/enarep.toml`, so the crossings run the same cells, benches,
host pin models and rows as sign-off, and add only their corners and the block benches. Every
figure here is typed from the printed output of the runs named below, on 2026-12-25. rx_core is
its merged extracted netlist in every run, and the other blocks are schematics.

| name | process | VDD | VDDL | temperature | passives | why |
|---|---|---|---|---|---|---|
| ss_3v0_m40_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs | slow and cold with low resistors |
| ff_3v6_m40_wcs | ff | 3.6 V | 1.32 V | -40 C | wcs | fast and cold with high resistors |
| ff_3v0_85 | ff | 3.0 V | 1.08 V | 85 C | bcs | fast and hot at low supply |
| sf_3v6_m40 | sf | 3.6 V | 1.08 V | -40 C | typical | weak shifter pull-down against a strong pull-up |
| fs_3v0_85 | fs | 3.0 V | 1.08 V | 85 C | typical | slow NMOS and fast PMOS, hot, low supply |

## Block benches

The block benches ran from 23:33 UTC on commit 618a065 (`make crossings`), with every bench on
the common setting and the host pin models. fs_threshold ran at the same time, with its 30
mismatch samples at each crossing as well. ls_keeper at ff_3v6_m40_wcs was rerun at 23:46 UTC with
its maximum step cut to 5 ns (doc/failures.md).

| bench | figure | ss_3v0_m40_bcs | ff_3v6_m40_wcs | ff_3v0_85 | sf_3v6_m40 | fs_3v0_85 | budget |
|---|---|---|---|---|---|---|---|
| rx_tran | delay to OUT (ns) | 1.46 | 1.30 | 1.60 | 1.37 | 1.70 | 1.8 |
| bias_tran | branch error (%) | 0.5 | 1.7 | 0.2 | 1.4 | 0.1 | 3 |
| bias_tran | DAC line settled after wake (ns) | 115 | 143 | 130 | 135 | 148 | 40 |
| cmref_wake | VREF (V) | 1.2052 | 1.2009 | 1.1957 | 1.2031 | 1.1947 | 1.185 to 1.215 |
| cmref_wake | settled within 3 mV (ns) | 131 | 136 | 146 | 140 | 154 | 80 |
| ls_tran | slowest edge (ns) | 3.09 | 1.91 | 2.91 | 2.58 | 3.35 | 5 |
| ls_keeper | PD shifter pull-up with VDDL present (nA) | 7.5 | 7.5 | 7.6 | 7.5 | 6.9 | 10 |
| drv_predrv | supply current (mA) | 0.50 | 0.70 | 0.55 | 0.67 | 0.54 | 0.5 |
| drv_cmfb_op | VOCM over codes 0 to 15 (V) | 1.204 to 1.206 | 1.197 to 1.199 | 1.194 to 1.196 | 1.201 to 1.203 | 1.193 to 1.195 | 1.14 to 1.26 |
| drv_cmfb_pair | CMFB phase margin (deg) | 71.7 | 70.7 | 71.2 | 70.8 | 71.7 | 50 |
| fs_threshold | rising V_T (V) | 2.667 | 3.190 | 2.661 | 3.228 | 2.623 | at least 2.55 |
| fs_threshold | VDD − 0.3 V − V_T (mV) | 33 | 110 | 39 | 72 | 77 | at least 0 |
| fs_threshold | hysteresis (mV) | 40.4 | 49.1 | 41.6 | 45.1 | 45.6 | 20 to 60 |

Over 30 mismatch samples at each crossing, V_T less three sigma stays at 2.599 V or above
(fs_3v0_85) and the margin less three sigma at 7 mV or above (ss_3v0_m40_bcs).

Misses and failures:

- ls_keeper at ff_3v6_m40_wcs stopped with "timestep too small" 3 ns after PD fell with its
  20 ns maximum step, and passed with 5 ns (figures above from that rerun).
- drv_predrv now converges at every crossing, ss_3v0_m40_bcs and sf_3v6_m40 among them.
- The bias DAC line and cmref settle slower than their wake budgets at every crossing. The wakeup
  row holds the whole chain, and it is met at the locked corners.
- The predriver draws 0.50 to 0.70 mA against its 0.5 mA budget, as at the locked corners.
- ls_tran's input now comes through the host's 1 kΩ and 0.5 pF, which adds about 0.5 ns to its
  slowest edge against the earlier runs.

## Operating points

The operating-point sweep ran its 9 runs at each crossing from 23:50 UTC on commit 5d45758: normal
mode at 0.2, 1.2 and 2.4 V common mode in both data states, sleep, tester mode with CLK stopped,
and the lines open. 42 of the 45 runs converged by gmin stepping with no wrong state. Normal mode
at vcm 2.4 found no operating point at ss_3v0_m40_bcs in data state 0, only the transient
fallback's in state 1, and none at fs_3v0_85 in state 0. It is the point that stays open at
ss_3v0_m40 (`signoff/pending`).

## Whole macro at the two worst crossings

We took ss_3v0_m40_bcs, the cold and slow crossing, and fs_3v0_85, the slowest crossing for the
receiver, the shifters and cmref. prbs, trim and failsafe ran at vcm 0.2 and 2.4 from 23:42 UTC on
commit 618a065 (prbs also at 622 Mb/s, through the rows it includes).

| bench | figure | ss_3v0_m40_bcs, vcm 0.2 | ss_3v0_m40_bcs, vcm 2.4 | fs_3v0_85, vcm 0.2 | fs_3v0_85, vcm 2.4 | limit |
|---|---|---|---|---|---|---|
| prbs | bit errors, 400 and 622 Mb/s | 0 | 0 | 0 | 0 | 0 |
| prbs | delay at 400 Mb/s (ns) | 2.21 | 2.03 | 2.55 | 2.38 | 3.5 |
| prbs | FAILSAFE rises | 0 | 0 | 0 | 0 | 0 |
| trim | code found at 3.3 V, 27 C | 8 | no operating point | 7 | 7 | |
| trim | held \|VOD\| (mV) | 347.6 | | 335.0 | 335.0 | 300 to 400 |
| trim | held VOCM (V) | 1.2054 | | 1.1938 | 1.1938 | 1.14 to 1.26 |
| trim | step (mV) | 12.83 | | 12.84 to 12.87 | 12.84 to 12.87 | 10 to 14 |
| trim | span above code 8 (%) | 25.88 | | 25.64 | 25.64 | 25 |
| trim | span below code 8 (%) | 29.53 | | 29.57 | 29.57 | 25 |
| failsafe | detection, 2 pF a pin (ns) | 746 | 249 | 802 | 237 | 1000 |
| failsafe | errors after reconnection | 0 | 0 | 0 | 0 | 0 |
| failsafe | detection, 0.5 pF a pin (ns) | 243 | 98 | 265 | 100 | none |

The trim bench holds static data, so its figures do not move with the input common mode. Its run
at ss_3v0_m40_bcs with the data at vcm 2.4, which sign-off does not run, found no operating point,
the same point as the sweep's.
