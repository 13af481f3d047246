# Crossings

The locked corners pair slow transistors with low supply and worst-case passives, and fast
transistors with high supply and best-case passives. We ran each block's shortest bench once at
the crossings that the ranges also allow, then the whole macro's prbs and trim benches at the two
worst of them. `make crossings` runs them from `crossings/crossings.toml`, outside CI. Every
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

Run at 07:32 UTC (`signoff sim crossings/crossings.toml` with bias_tran, cmref_wake, ls_tran,
ls_keeper, drv_predrv, drv_cmfb_op and drv_cmfb_pair), except rx_tran at 07:19 UTC, after the
final receiver layout and before the last bias change, which touches only cmref's wake line.

| bench | figure | ss_3v0_m40_bcs | ff_3v6_m40_wcs | ff_3v0_85 | sf_3v6_m40 | fs_3v0_85 | budget |
|---|---|---|---|---|---|---|---|
| rx_tran | delay to OUT (ns) | 1.43 | 1.29 | 1.58 | 1.36 | 1.67 | 1.8 |
| bias_tran | branch error (%) | 1.1 | 2.3 | 0.8 | 2.0 | 0.7 | 3 |
| bias_tran | DAC line settled after wake (ns) | 63 | 144 | 127 | 134 | 148 | 40 |
| cmref_wake | VREF (V) | 1.2052 | 1.2010 | 1.1958 | 1.2032 | 1.1947 | 1.185 to 1.215 |
| cmref_wake | settled within 3 mV (ns) | 109 | 114 | 120 | 111 | 121 | 80 |
| ls_tran | slowest edge (ns) | 2.43 | 1.65 | 2.52 | 1.92 | 2.91 | 5 |
| ls_keeper | PD shifter pull-up with VDDL present (nA) | 7.2 | 7.2 | 7.3 | failed | 6.7 | 10 |
| drv_predrv | supply current (mA) | failed | failed | 0.55 | 0.66 | 0.53 | 0.5 |
| drv_cmfb_op | VOCM over codes 0 to 15 (V) | 1.204 to 1.206 | 1.197 to 1.199 | 1.194 to 1.196 | 1.201 to 1.203 | 1.193 to 1.195 | 1.14 to 1.26 |
| drv_cmfb_pair | CMFB phase margin (deg) | 71.6 | 70.7 | 71.2 | 70.8 | 71.7 | 50 |

Misses and failures:

- ls_keeper at sf_3v6_m40 stopped with "timestep too small" in cmref's substrate PNP (Q1) at
  12 us, as PD puts the macro to sleep. The pull-up current with VDDL present was read before
  that (7.2 nA) and meets its 10 nA budget.
- drv_predrv found no operating point at ss_3v0_m40_bcs and ff_3v6_m40_wcs. It ran at both
  corners on the earlier cmref (06:03 UTC run), so the new cmref's start from DC is the suspect.
- The bias DAC line and cmref settle slower than their wake budgets at every crossing. The wakeup
  row holds the whole chain, and it is met at the locked corners.
- The predriver draws 0.53 to 0.66 mA against its 0.5 mA budget, as at the locked corners.

## Whole macro at the two worst crossings

We took ss_3v0_m40_bcs, where the operating points fail, and fs_3v0_85, the slowest crossing for
the receiver, the shifters and cmref. prbs and trim ran at vcm 0.2 and 2.4 from 07:37 UTC.

| bench | figure | ss_3v0_m40_bcs, vcm 0.2 | ss_3v0_m40_bcs, vcm 2.4 | fs_3v0_85, vcm 0.2 | fs_3v0_85, vcm 2.4 | limit |
|---|---|---|---|---|---|---|
| prbs | bit errors | 0 | failed | 0 | 0 | 0 |
| prbs | delay (ns) | 2.18 | failed | 2.51 | 2.34 | 3.5 |
| trim | code found at 3.3 V, 27 C | 7 | 7 | 7 | 7 | |
| trim | held \|VOD\| (mV) | 336.8 | 336.8 | 337.1 | 337.1 | 300 to 400 |
| trim | held VOCM (V) | 1.2053 | 1.2053 | 1.1939 | 1.1939 | 1.14 to 1.26 |
| trim | step (mV) | 12.91 | 12.91 | 12.92 | 12.92 | 10 to 14 |
| trim | span above code 8 (%) | 25.86 | 25.86 | 25.80 | 25.80 | 25 |
| trim | span below code 8 (%) | 29.54 | 29.54 | 29.57 | 29.57 | 25 |

The prbs run at ss_3v0_m40_bcs and vcm 2.4 found no operating point ("timestep too small" at the
initial time point in cmref's Q1). The same bench converges at the locked ss_3v0_m40 and ff_3v6_m40
at every common mode (07:45 UTC run, 0 errors). The three failed runs are listed in
`signoff/pending` and in doc/failures.md until cmref starts from DC at every crossing.
