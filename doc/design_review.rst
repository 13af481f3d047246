Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. They worked concrete cases through it by hand and reported faults they could show. Nothing
was simulated at review. The first table is the result of that review, the second holds the cases
of a later reading of the plan, the third the repairs found in a reading of the first landed
circuit, the fourth a reading of the plan for the steps after the first release, the fifth the
repairs found in a reading of the third landing, and the sixth those of a reading of the fourth
landing, in which top-level runs were made with the datasheet's simulation setting. The last
column names the row or bench of this project that covers each case.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CMFB at 2 pF per output: crossover near 120 MHz with three further poles at three times it
       leaves 41 degrees of phase margin, under the 50 degree limit.
     - critical
     - Extra phase at the highest crossover (code 15, 2 pF, ff_3v6_m40) held to 30 degrees. MIM
       capacitors across the rppd sense legs cancel the sense pole, and the amplifier and sink
       poles sit at four times the crossover or higher.
     - cmfb_pm, cmfb bench at codes 0, 8 and 15 in both data states, 2 pF and 10 pF
   * - 2
     - Hysteresis spread: corner, common-mode and mismatch tolerances stacked to 12.7 to 46.7 mV
       against 15 to 45 mV.
     - major
     - Centre 28 mV, corners within 20 % and common mode within 15 %. Stage-1 feedback devices
       ratioed against the front-end loads from the same bias. P pair in a well at VDD.
     - hysteresis row, hyst bench with 10 mismatch samples at each corner and common mode
   * - 3
     - Trim step: 135 uA units into 99.5 ohm give 13.4 mV, and branch error with PMOS output
       conductance at 3.6 V pushes it over 14 mV at ff_3v6_85.
     - major
     - N = 19 base units of about 130 uA, 12.9 mV a step. DAC units cascoded top and bottom and
       mirrored from one reference.
     - trim_lsb, trim_span_up, trim_span_down at every corner
   * - 4
     - Output common mode: 6 % between top and bottom DACs leaves 211 uA for the CMFB, 70 mV of
       error against 60 mV.
     - major
     - Top-to-bottom ratio within 1.5 % at code 15 from one reference, so the loop error stays
       under 22 mV and the total under 42 mV.
     - vocm row at the trimmed code, own rows vocm_code0 and vocm_code15
   * - 5
     - Wake-up at ss_3v0_m40: a 2.5 pF DAC gate line fed by 40 uA takes 75 ns, left out of the
       sum, and the cmref fallback drew its bias from IBIAS, which is off in sleep.
     - major
     - Each line's C dV/I enters the budget. The bias runs 4 times boosted for 40 ns after wake.
       Serial path 5 + 40 + 80 + 40 = 165 ns.
     - wakeup row at every corner
   * - 6
     - VDD present and VDDL absent: the PD level shifter has both inputs off, leakage moves its
       node by about 10 mV/us at 85 C, and the macro wakes half way.
     - major
     - A weak long-channel hv keeper holds every ls_up toward its sleep state.
     - startup row in both supply orders, own rows vddl_off_idd and vddl_off_hiz (VDDL at 0 V
       for 1 ms at ff_3v6_85)
   * - 7
     - A 100 ohm termination at the pins halves the 100 mV source behind 50 ohm per side.
     - major
     - Benches drive the pins through 50 ohm per side with no termination.
     - prbs bench, which prints the pin amplitude it measured (vid_pin_mv)
   * - 8
     - The powerup bench held its step near tstep over a 10 us ramp, about 15 minutes a run,
       and fault reruns were not counted in CI time.
     - major
     - Ramps run with a 2 ns maximum step, and faults sit on short rows.
     - CI wall time, recorded in the README at every landing

.. list-table:: Second reading of the plan
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The VOCM budget left out mirror mismatch. With the top DAC's reference 3 % high at code 15
       the sink absorbs 133 uA and VOCM moves 44 mV, 64 mV with vref and offset.
     - major
     - Top and bottom DACs of each driver mirror one reference pin, and their cascode gates run
       from one-unit replicas of that reference, so a bias branch error moves both together.
       Mismatch in bias, cmref and driver is run with fixed seeds.
     - vocm_mismatch row (own), vocm bench with 10 samples at tt_3v3_27, ss_3v0_m40 and ff_3v6_85
   * - 10
     - The trim bench searches again at every supply and temperature, so drift after a trim at
       3.3 V and 27 C is never seen.
     - major
     - Search at 3.3 V and 27 C for each process, hold that code, and measure at the corner's
       supply and temperature.
     - trim bench: vod_trimmed and vocm on the held code at every corner (see case 13)
   * - 11
     - The code found in tester mode has no pin and is lost when the tester leaves that mode.
     - major
     - Output pins DONE and TRIM_OUT[3:0], and a trim procedure in which the host stores the code
       and drives it on TRIM_IN.
     - logic not built, listed in signoff/pending
   * - 12
     - A running 50 MHz CLK in sleep draws about 6.6 uA from VDDL, three times the power-down
       limit, and the pd bench holds no logic.
     - major
     - CLK gated by TM ahead of the clock tree, and the logic's transistor-level current at
       ff_3v6_85 with CLK running added to ipd.
     - logic not built, listed in signoff/pending

.. list-table:: Reading of the first circuit
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The trim search and hold ran outside sign-off, on the belief that signoff voids any run
       with an analysis at a second temperature. It voids only a run whose analyses all sit at
       one temperature other than the corner's.
     - major
     - The trim bench steps the code table at 3.3 V and 27 C on the corner's process, runs the
       four-step search in the deck, then holds the found code at the corner's supplies and
       temperature and reads codes 0, 8 and 15 there. The outside sweep is gone.
     - vod_trimmed and vocm on the held code, trim_lsb, trim_span_up, trim_span_down and own rows
       vocm_code0 and vocm_code15 at every corner
   * - 14
     - cmref's VREF has a sigma near 27 mV, so its 3 sigma alone is wider than the 60 mV VOCM
       window, and 10 draws passed by chance.
     - major
     - Gate area in cmref's amplifier and mirrors for a VREF sigma of 8 mV or less.
     - own row vocm_3sigma (30 samples, 3 sigma about the mean, tt_3v3_27) and vocm_mismatch
   * - 15
     - Receiver offset sigma of 7 to 17 mV against 3 mV planned. Hysteresis draws span 19.4 to
       38.1 mV, so 3 sigma leaves the 15 to 45 mV window at ff_3v6_85.
     - major
     - Gate area in the front-end diodes, selector mirrors and stage-1 devices, keeping delay, and
       the hysteresis centred over the corners.
     - own rows offset_3sigma and hyst_3sigma (30 samples), hysteresis row with 10 samples
   * - 16
     - CI at 29 to 31 minutes with single runs of 19 (wake) and 15.5 minutes (powerup), before
       the model, logic and flow exist.
     - major
     - Wake starts from a converging sleep state and stops soon after the output is valid,
       powerup ramps are sized for CI with the long ramp as a make target, and the trim bench
       reads only codes 0, 8 and 15 at the corner.
     - CI wall time, CPU sum and longest run in the README
   * - 17
     - Every ls_up keeper is on while VDDL is up and fights a low input with 60 to 170 nA, up
       to about 0.7 uA in sleep at ff_3v6_85.
     - minor
     - A keeper only on the PD shifter, off while VDDL is present.
     - ipd row, own rows vddl_off_idd and vddl_off_hiz, startup row
   * - 18
     - The control logic was planned in front of the shifters in every whole-circuit bench. Its
       772 transistors nearly double the macro's device count, and the prbs, powerup and wake
       runs take three to four times longer, which breaks the CI budget and the 5-minute run.
     - major
     - TM low holds every flop in reset, so benches that stay in normal mode run the output cells
       of the same synthesis with the flops as tie cells (enarep_normal). The trim search, the
       power-down current with CLK running and VDDL loss run the whole netlist (enarep).
     - trim rows (search through the logic in tester mode), ipd, vddl_off_idd, vddl_off_hiz;
       every other transistor row on enarep_normal, which normal_mode_netlist proves equal to
       the whole netlist with TM low
   * - 19
     - The tester's compare bit is asynchronous to CLK and, near 350 mV, can stop the transient
       or leave the first synchroniser flop between levels, so a trim run can fail for the bench
       and not the design.
     - minor
     - The bench comparator is 2 mV wide behind 1 kOhm and 1 pF. The trim judge rebuilds every
       step from TRIM_OUT and |VOD| and accepts either decision within 2 mV of 350 mV.
     - measure/trim.py tests, trim rows at every corner

.. list-table:: Reading of the plan after the first release
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Fail-safe pull-ups of rhigh. Its worst-case sheet and temperature coefficient make 220 kOhm
       into 320 kOhm at ss and -40 C, so detection from 0.2 V takes 2.1 us, and 150 kOhm falls to
       98 kOhm at ff and 85 C and sources 35 uA a pin. No rhigh value passes both.
     - major
     - Pull-ups of about 180 kOhm of rppd (170 kOhm as built), V_T at most VDD - 0.3 V, detection
       stated at every corner from 0.2 V with worst-case resistors, pull-ups at most 25 uA a pin.
     - fs_detect at every corner and common mode, fs_vt_margin, idd_400 with the fail-safe in the
       macro
   * - 21
     - VDDL lost while awake with both output enables high, if each driver's sleep comes from its
       own copy of the PD shifter: the first copy to flip stops the bias and every keeper, and a
       lagging copy leaves its driver awake with floating DAC gates.
     - major
     - ENA and ENB through plain ls_up, each driver asleep on pd_h OR NOT ena_h from one hv gate,
       ls_pd keeping the only keeper.
     - not built yet, because the output enables belong to the next step of the plan.
       vddl_off_idd and vddl_off_hiz hold the macro as it stands.
   * - 22
     - A driver woken by its enable alone gets no bias boost, since the one-shot starts only from
       pd_h, and its 6 pF DAC gate line recharges in about 160 ns, so enable to valid output at
       ss_3v0_m40 is about 205 ns against 200 ns.
     - major
     - Each driver's boost fires from the falling edge of its own sleep signal.
     - not built yet, because the output enables belong to the next step of the plan
   * - 23
     - Output legs and supply straps sized for 3.5 mA and 12 mA, while code 15 with the host bias
       25 % high carries 5.5 mA a leg, held one way while the fail-safe forces state 1, and code 15
       at tt draws about 13 mA. The kit's DRC does not check current density.
     - minor
     - Legs sized for 5.5 mA DC at 85 C, straps for 14 mA with IR drop within 10 mV.
     - not built yet, because the drivers are drawn in the next step of the plan and the macro
       after it
   * - 24
     - A fail-safe threshold from the bandgap sits below the common mode for the 125 ns that cmref
       takes after a wake, so FAILSAFE rises and forces state 1 at each burst.
     - minor
     - V_T tracks VDD as VDD less I*R from a line that carries nothing in sleep, so it starts at
       VDD and cannot trip during a wake.
     - fs_asserts_wake (FAILSAFE rises counted through the wake bench at every corner) and
       fs_asserts_prbs

.. list-table:: Reading of the third landing
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The pending row blamed cmref's substrate PNP for every convergence stop, while the cold
       crossing's driver deck also failed with cmref replaced by a source, and the power-up runs
       stopped at the SLEEP edge driven by ideal 1 ns ramps straight on the logic's inputs.
     - major
     - One setting in every bench that holds a driver or the macro (gear, 1 TOhm shunts), logic
       pins through 1 kOhm with 0.5 pF, IBIAS from a current source with 10 MOhm and 1 pF. Any
       other aid only with a failure note that names its device.
     - every bench of signoff/enarep.toml, make crossings and make powerup-slow (doc/crossings.md,
       doc/failures.md)
   * - 26
     - make crossings no longer ran the macro: its configuration listed no logic cells and its
       prbs post skipped a period that the deck no longer had.
     - major
     - The crossings configuration includes the sign-off one for its cells, benches and rows and
       adds only its corners and the block benches.
     - doc/crossings.md from a run of the current macro
   * - 27
     - The normal-mode logic netlist that most transistor benches run was trusted, not proven, to
       equal the whole one with TM low.
     - minor
     - The logic bench proves with Yosys, on the two gate netlists that the benches simulate, that
       with TM low every output is the same for every input and flop state. An undecided proof
       fails the bench.
     - normal_mode_netlist, with test cases of changed netlists in tests/test_normal_mode.py
   * - 28
     - The pending list did not hold the fail-safe detector while it was unbuilt.
     - minor
     - The fail-safe is built, and signoff/pending lists whatever of the specification is still
       unbuilt.
     - fs_detect, fs_release, fs_vt, fs_vt_margin, fs_hyst, their 3 sigma rows, fs_asserts_prbs,
       fs_asserts_wake
   * - 29
     - The planted fault dac_copied_unit moved the model's fitted step from 12.91 to 14.46 mV at
       ss_3v0_m40 but was caught only by a transistor row.
     - minor
     - An own row on the model's fitted step, 10 to 14 mV at every corner, named by the fault.
     - model_vod_step, fault dac_copied_unit

.. list-table:: Reading of the fourth landing
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The fail-safe comparator's input-pair branch carried only leakage while the pins sat below
       V_T, so FS_H was undecided while Newton iterated, and in data state 0 the force flipped
       both bridges between iterations: no operating point for the failsafe bench at vcm 1.2, 20
       identical bits in state 0 at tt and vcm 2.4, and dyncm.
     - major
     - Equal 0.3 µA sinks on both mirror diodes bias the branch at every input level. The
       comparator's mirrors are crossed, so that an unbiased comparator, as at the start of the
       solver's path or at wake, reads connected lines, and the predriver forces state 1 while
       the receiver's outputs are equal, so that an undecided receiver never leaves the bridge
       between states. Normal mode at ss_3v0_m40 and vcm 2.4 stays open with its attempts.
     - op_normal and op_modes (operating-point sweep over corners, common modes, data states and
       modes), signoff/pending; fs_vt, fs_vt_margin, fs_hyst, fs_detect, fs_release rerun
   * - 31
     - Sleep left nodes between two off devices floating, and drv_core's TOP alone decided the
       wake bench's sleep operating point, which converged only with 100 GΩ shunts.
     - major
     - Each such node in drv_core, drv_predrv, the fail-safe, the bias cell and the PD shifter is
       pulled to a rail by a minimum device on PD_H or PDB_H, found by comparing sleep operating
       points at 100 GΩ and 100 TΩ shunts.
     - op_modes in sleep at every corner; wake on the common setting; ipd
   * - 32
     - The bridge's common mode is set only by the CMFB loop through current sources in series,
       and the cold crossing's driver deck converged only with a nodeset on the CMFB sink gate.
     - major
     - No nodeset was added: one on the sink gates converged in 6 of 10 cold runs and did not
       move the sweep's state-0 runs. The receiver's decision driving both bridges was the other
       half of it. With the predriver's force on equal receiver outputs, the driver deck
       converges at every crossing, ss_3v0_m40_bcs and sf_3v6_m40 among them, with no nodeset.
     - crossings (doc/crossings.md), operating-point sweep
   * - 33
     - Bench aids made benches fragile: the stopped hysteresis sample passed with the default
       abstol or trtol or a 2 ns step, and dyncm failed only because of KLU.
     - major
     - Every bench runs `.options method=gear rshunt=1e12` on the default solver with the host
       pin models. The hysteresis benches keep reltol 1e-4 with a 1 ns step, because stage 1 of
       rx_core stalls ngspice at the trip at the default tolerance (doc/failures.md).
     - hysteresis and hyst_3sigma at every sample; tests/bench_options.py, run by make test
   * - 34
     - Block-out experiments under mismatch compared different samples, since deleting a device
       shifts every later mismatch draw.
     - minor
     - Block-out runs are made at the nominal or with devices replaced in place.
     - doc/failures.md, Operating points and the one bench setting
   * - 35
     - README was 585 lines, with the logic, its testbench, the flow and the model in it.
     - minor
     - README keeps the IP, its diagram, results, pins, cells and use, and the rest is in
       doc/logic.md and doc/model.md.
     - README length

