# Crossings

The locked corners pair slow transistors with low supply and worst-case passives, and fast
transistors with high supply and best-case passives. We ran each block's shortest bench once at
the crossings that the ranges also allow, then the whole macro's prbs, trim and failsafe benches
at the two worst of them. `make crossings` runs them from `crossings/crossings.toml`, outside CI.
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

The block benches ran from 16:03 UTC on commit 6ac180f, with the fail-safe
in the macro, the bias cell's new sleep state and the host pin models. fs_threshold ran at the
same time, with its 30 mismatch samples at each crossing as well.

| bench | figure | ss_3v0_m40_bcs | ff_3v6_m40_wcs | ff_3v0_85 | sf_3v6_m40 | fs_3v0_85 | budget |
|---|---|---|---|---|---|---|---|
| rx_tran | delay to OUT (ns) | 1.44 | 1.29 | 1.58 | 1.36 | 1.67 | 1.8 |
| bias_tran | branch error (%) | 1.1 | 2.3 | 0.8 | 2.0 | 0.7 | 3 |
| bias_tran | DAC line settled after wake (ns) | 64 | 144 | 125 | 134 | 147 | 40 |
| cmref_wake | VREF (V) | 1.2052 | 1.2010 | 1.1958 | 1.2032 | 1.1947 | 1.185 to 1.215 |
| cmref_wake | settled within 3 mV (ns) | 109 | 113 | 123 | 112 | 103 | 80 |
| ls_tran | slowest edge (ns) | 2.43 | 1.65 | 2.52 | 1.92 | 2.91 | 5 |
| ls_keeper | PD shifter pull-up with VDDL present (nA) | 7.2 | 7.2 | 7.3 | 7.2 | 6.7 | 10 |
| drv_predrv | supply current (mA) | failed | 0.70 | 0.55 | 0.66 | 0.53 | 0.5 |
| drv_cmfb_op | VOCM over codes 0 to 15 (V) | 1.204 to 1.206 | 1.197 to 1.199 | 1.194 to 1.196 | 1.201 to 1.203 | 1.193 to 1.195 | 1.14 to 1.26 |
| drv_cmfb_pair | CMFB phase margin (deg) | 71.7 | 70.7 | 71.2 | 70.8 | 71.7 | 50 |
| fs_threshold | rising V_T (V) | 2.665 | 3.186 | 2.658 | 3.224 | 2.621 | at least 2.55 |
| fs_threshold | VDD − 0.3 V − V_T (mV) | 35 | 114 | 42 | 76 | 79 | at least 0 |
| fs_threshold | hysteresis (mV) | 40.8 | 49.5 | 42.0 | 45.5 | 45.9 | 20 to 60 |

Over 30 mismatch samples at each crossing, V_T less three sigma stays at 2.599 V or above (fs_3v0_85)
and the margin less three sigma at 12.4 mV or above (ss_3v0_m40_bcs).

Misses and failures:

- drv_predrv found no operating point at ss_3v0_m40_bcs ("timestep too small", trouble named in
  cmref's Q1). Copies of the deck converged at that crossing with cmref replaced by a 1.2 V source
  and, separately, with driver B taken out (16:27 UTC). So the stop needs cmref and both drivers
  at once, and no single device was found. It is the only crossing run that stops, and it stays
  in `signoff/pending`.
- ls_keeper at sf_3v6_m40, which stopped at sleep entry in the earlier crossings, now runs.
- The bias DAC line and cmref settle slower than their wake budgets at every crossing. The wakeup
  row holds the whole chain, and it is met at the locked corners.
- The predriver draws 0.53 to 0.70 mA against its 0.5 mA budget, as at the locked corners.

## Whole macro at the two worst crossings

We took ss_3v0_m40_bcs, where the operating points failed before, and fs_3v0_85, the slowest
crossing for the receiver, the shifters and cmref. prbs, trim and failsafe ran at vcm 0.2 and
2.4 from 16:23 UTC on commit e4d2bce (prbs also at 622 Mb/s, through the rows it includes).

| bench | figure | ss_3v0_m40_bcs, vcm 0.2 | ss_3v0_m40_bcs, vcm 2.4 | fs_3v0_85, vcm 0.2 | fs_3v0_85, vcm 2.4 | limit |
|---|---|---|---|---|---|---|
| prbs | bit errors, 400 and 622 Mb/s | 0 | 0 | 0 | 0 | 0 |
| prbs | delay at 400 Mb/s (ns) | 2.19 | 2.01 | 2.52 | 2.35 | 3.5 |
| prbs | FAILSAFE rises | 0 | 0 | 0 | 0 | 0 |
| trim | code found at 3.3 V, 27 C | 8 | 8 | 8 | 8 | |
| trim | held \|VOD\| (mV) | 347.6 | 347.6 | 347.8 | 347.8 | 300 to 400 |
| trim | held VOCM (V) | 1.2054 | 1.2054 | 1.1940 | 1.1940 | 1.14 to 1.26 |
| trim | step (mV) | 12.83 | 12.83 | 12.84 to 12.87 | 12.84 to 12.87 | 10 to 14 |
| trim | span above code 8 (%) | 25.88 | 25.88 | 25.65 | 25.65 | 25 |
| trim | span below code 8 (%) | 29.53 | 29.52 | 29.57 | 29.57 | 25 |
| failsafe | detection, 2 pF a pin (ns) | 747 | 249 | 803 | 238 | 1000 |
| failsafe | errors after reconnection | 0 | 0 | 0 | 0 | 0 |
| failsafe | detection, 0.5 pF a pin (ns) | 248 | 100 | 273 | 102 | none |

The trim bench holds static data, so its figures barely move with the input common mode. Every
run converged,
including prbs at ss_3v0_m40_bcs and vcm 2.4, which found no operating point in the crossings
before the host pin models and the bias cell's new sleep state.
