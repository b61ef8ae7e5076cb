Design failures
===============

Each failure met while building the converter, with its cause and fix.
Figures are from runs at tt unless a corner is named, on the schematic unless the extracted DAC is named.

Converter
---------

Range centred on code 504 instead of 512
   Cause: bit 3 and the LSB section are not sampled, and in track they sat at the D = 512 state (p side at vssa, n side at vref).
   That leaves 1.875 units times vref of differential charge, so the transition moved to D = 504 + 420 vd and the range became -1.200 V to +1.236 V, with code 0 at -1.19 V.
   Fix: bit 3 tracks in the opposite state (p side at vref), which leaves 0.125 unit and puts the 511 to 512 transition at vd = 0.
   The range is now -1.219 V to +1.217 V.

Codes scattered by up to 5 LSB
   Cause: with the default reltol of 1e-3, the charge on the floating top plates drifts by millivolts over a frame, about one LSB at the comparator.
   Fix: reltol 1e-5 in the converter fixture.
   At 1e-4 two of the eight dc_codes inputs were then one code off the ideal floor, but both sat exactly on code edges (next entry), so that was no evidence about the tolerance.

DC inputs on code edges
   Cause: at 420 codes per volt, inputs of +-0.85 V fall at exactly 155.000 and 869.000, and +-1.19 V near 12.2 and 1011.8.
   An ideal quantizer then reads 0.71 LSB after the endpoint fit, and any microvolt flips a code.
   Fix: the inputs sit at the centres of codes 12 + 143 k, where an ideal quantizer reads 0 and one code off reads 1 LSB (tests/test_linearity.py).

Converter runs took 60 s a frame
   Cause: a transient step argument of 2 ns also capped the internal step at 2 ns.
   Fix: an explicit 20 ns maximum step.

extended_step and power still ran at a 2 ns step
   Cause: the same missing largest step in those two decks, found when CI took 32 minutes.
   Fix: 20 ns there too. Rerun beside that sign-off run from its own decks, extended_step at tt read the same four codes in 557 s against the run's 1539 s, and power 2.3806 uW in 306 s against 763 s.

A frame took 49 s and CI 68 minutes
   Cause: the sparse solver at reltol 1e-5, and the 25.5 frames of supply_ripple in one run.
   Fix: KLU at reltol 5e-5, and the quiet run and the two ripple phases of supply_ripple as three runs side by side (9.5 frames each).
   Runs of 1.1 and 2.1 frames of the dc_codes deck at tt on the schematic, with five runs on the machine at once, gave 49.1 s a frame at the old settings and 23.5 s at the new.

Codes moved by 1/8 LSB with KLU at reltol 1e-4
   Cause: the clock edge kicks the top plates about 1 mV differentially for the first 2 ns of a decision, against the opposite sign of the real input, so a decision 0.2 LSB from its threshold is decided by that race.
   reltol 1e-4 resolves the kick differently (0.75 mV against 1.09 mV in the sample before the flip), and extended_step read 4935 and 4938 in place of 4936 and 4939, and the quiet supply_ripple run read 511 at five inputs in place of four.
   Fix: KLU at reltol 5e-5, which gave every code of the sparse solver at 1e-5 in dc_codes, extended_step and all three supply_ripple runs, run side by side at tt on the schematic.
   The kick is a dynamic offset of a fraction of an LSB that depends on the DAC state, and the error model must carry it.

CI past its bench time-outs on two cores
   A clean clone of commit c3ac7e9 restricted to two cores (`taskset -c 0,1`, with other simulations on the remaining cores) ran 2 hours 17 minutes and 13,164 s of CPU and ended in SIGNOFF FAIL: 13 of the 40 rows of signoff/lepdithersar.toml had no value, because dc_codes, extended_step, power, supply_ripple and model_agreement ran past their bench time-outs.
   Cause: .ci/run took twelve sign-off jobs, and a command bench started all its decks at once (four for extended_carry, three for supply_ripple and model_agreement, three position runs at a time), so up to seven ngspice processes shared two cores, and each run took more CPU as well as more time.
   dc_codes at tt took 478 s inside the twelve-job sign-off run on 8 cores and 202 s beside one other run.
   Fix: .ci/run takes as many jobs as `nproc` gives, every command bench runs its decks one after another, and the flow runs on one core.
   dc_codes, supply_ripple and extended_step stop one clock after their last code, the planted bridge fault reruns two model samples instead of ten, and extended_carry's rows come first among the project rows with a time-out of 90 minutes.
   A clean clone of commit d43abd7 restricted to two cores, the rest of the machine idle, then exited 0 in 79.4 minutes and 9,302 s of CPU, with dc_codes at tt at 204 s (README, Simulation time).

First output sample after power-up off by 60 to 134 LSB
   Cause: the sampler's bootstrap capacitor charges only in hold, and the logic's reset held track high, so from power-up through reset and the first track the sampler never held.
   The capacitor then started the first track reversed by about 0.4 V, its bottom following the input above its top, and the switch gate stayed below an input near the top of the range.
   No bench gave the sampler that sequence: the converter benches start from an operating point with the capacitor charged and discard frame 0, sampler_switch holds for three clocks before its first track, and the position runs start with one clock of hold.
   first_sample (vdda, vddd and vref ramped from 0 V in 1 us, rst_n released 1 ns after they arrive, the first rising edge 20 ns later) read first and second codes of 930 and 990 at +1.139 V and 94 and 33 at -1.139 V at ss_cold, and 858 and 990, 167 and 33 with typical devices at 1.62 V.
   Fix: reset holds track low, so the sampler holds and the capacitor charges while rst_n is low, and the first track starts at the first rising edge after the release and lasts two clocks.
   first_sample then read 990 and 990, 33 and 33 at tt, ss_cold and ff_hot and with typical devices at 1.62 V, and the same codes at ss_cold with ten times tighter tolerance (reltol 5e-6, 314 s and 323 s of CPU against 140 s and 151 s).
   A run at ss_cold with vref held at 1.2 V from the start and the first rising edge 0.43 us after the release read 791 and 990 before the fix, with the p-side gate at 1.19 V and bp9 at 1.18 V against vinp at 1.47 V as the first track ended.
   After the fix the same run read 990 and 990, and the capacitor held 1.565 V of 1.62 V at the release and was full 0.1 us later.
   Extended mode starts with the same first track. A copy of first_sample with mode high, run once at ss_cold outside CI, read first and second 13-bit codes of 7440 and 7923 at +1.139 V and 756 and 267 at -1.139 V before the fix, and 7923 and 7923, 267 and 267 after it.
   Every run in this entry simulated the extracted cells.

Extended mode
-------------

Code 4095 two 13-bit codes wide at the mid-scale carry
   extended_carry converts sixteen DC inputs 1/16 LSB apart, at 13-bit codes 4092.25 to 4099.75 of the ideal transfer, where an ideal converter reads two inputs in every code.
   Run at tt with `signoff sim signoff/lepdithersar.toml extended_carry --corner tt`, on the extracted DAC with the comparator of commit 2c3e17d and the other cells as schematics, the inputs read 4092 4093 4093 4094 4094 4095 4095 4095 4095 4096 4096 4097 4097 4098 4098 4099.
   Below the carry (N0 = 511) the transfer lies 1/4 to 3/4 LSB13 above the ideal one, and above it (N0 = 512) 1/4 to 3/4 LSB13 below.
   Code 4095 therefore holds four inputs, and most_inputs reads 4 against at most 3 (fewest_inputs 2).
   Cause: the comparator's threshold depends on the decision position (next entry).
   Fix: see "Comparator threshold differs between decision positions" under Comparator.

extended_carry out of order at reltol 1e-4
   After the comparator mend, extended_carry was run at tt twice side by side, with the converter fixture at KLU reltol 5e-5 and at 1e-4.
   At 5e-5 the codes rose with the input, one to three in every code. At 1e-4 they read 4091 4092 4094 4093 4093 4094 4094 4096 4097 4095 4098 4098 4096 4097 4100 4100, out of order, with fewest_inputs 0.
   The longer integration of the mended comparator leaves the decisions no less sensitive to the solver, so the converter testbenches stay at reltol 5e-5.

Position runs started from the operating point
   The first position runs started in track from the DC operating point.
   The sampler's bootstrap capacitor then takes its first charge from the operating point instead of from a hold phase, and the flip of second_up moved by 1.5 LSB against a run that converted a whole frame first (tt, schematic sampler, extracted DAC).
   Fix: every position run begins with one clock of hold, as after any frame, and the first decisions of a pass keep a whole previous frame.
   With the hold, second_up and last_kept read within 0.02 LSB of runs that converted a whole frame first (both at reltol 5e-5, before the next entry was found).

Decisions decided by the solver in the position runs
   At KLU reltol 5e-5, vntol 1e-7 (the converter fixture's settings), decision 2 of second_down read keep, drop, keep, keep, drop, keep, drop, drop for inputs 1/2 LSB apart from -254.5 LSB to -258 LSB, so a bisection landed anywhere within about 1 LSB.
   The top-plate difference before the decision was the same to 0.1 uV in runs that decided differently, and the outputs of the latch then regenerated against the sign of the integrated difference.
   A largest step of 2 ns instead of 20 ns did not help, and reltol 5e-6 with vntol 1e-8 and abstol 1e-14 gave a monotonic decision with its flip at -256 LSB.
   Fix: the position runs use reltol 5e-6, vntol 1e-8 and abstol 1e-14 (benches/positions.spice), at about 1.6 times the CPU of reltol 5e-5.

Solver tolerance of the position runs and of extended_carry
   Run once outside CI at tt, on the mended comparator, side by side with the settings of the sign-off.
   The position runs at reltol 5e-7, vntol 1e-9 and abstol 1e-15, ten times tighter than benches/positions.spice, found every flip in the same 1/128 LSB bracket, and no position's threshold moved by more than 2e-5 LSB (threshold_spread 0.05290 LSB against 0.05287 LSB), at 1,703 s of CPU for the model bench against 997 s.
   extended_carry with the converter fixture at reltol 5e-6, vntol 1e-8 and abstol 1e-14, ten times tighter than benches/adc_circuit.spice, read 4092 4092 4093 4093 4094 4094 4095 4095 4096 4096 4097 4097 4098 4098 4099 4099, two inputs in every code, at 3,678 s of CPU against 1,875 s.
   At the sign-off's reltol 5e-5 five of the sixteen inputs read one LSB13 away from that (1 to 3 inputs a code), so at 1/16 LSB steps the bench still carries an error of the solver of about 1/8 LSB.
   The sign-off keeps reltol 5e-5, because a tighter converter fixture would add about 1,800 s of CPU to extended_carry alone.
   On the cured comparator the fixture reads every input of the reference at tt and ff_hot (Settings of the converter fixture on the cured design).

Settings of the converter fixture against a reference
   extended_carry was run at tt and ff_hot with the options line of benches/adc_circuit.spice replaced, each setting in a copy of the tree of its own, by `python3 studies/fixture_settings.py OUT SETTINGS tt,ff_hot extended_carry`, with eight simulations at once on the 8-core machine, one ngspice each.
   The reference is KLU at reltol 5e-6, vntol 1e-8 and abstol 1e-14, ten times tighter than the fixture.
   Its fourth runs passed the bench's 60-minute limit, the four runs now going one after another, and were rerun from their own decks.
   The table gives the inputs (of sixteen) whose code differs from the reference, and the CPU of the four runs together.

   .. list-table::
      :header-rows: 1

      * - Setting
        - tt, inputs off
        - tt, CPU (s)
        - ff_hot, inputs off
        - ff_hot, CPU (s)
      * - reference
        - 0
        - 4,536
        - 0
        - 4,253
      * - fixture (KLU, reltol 5e-5)
        - 5
        - 1,880
        - 0
        - 1,886
      * - fixture and xtrtol=7
        - 13
        - 1,126
        - 14
        - 1,073
      * - fixture, xtrtol=7 and chgtol=1e-16
        - 0
        - 3,045
        - 0
        - 3,150
      * - fixture, xtrtol=7 and chgtol=1e-15
        - 0 of 4
        - 508 in run 1
        - 2 of 4
        - 448 in run 1
      * - fixture, xtrtol=7 and chgtol=3e-16
        - stopped
        - over 620 in run 1
        - 0 of 4
        - 563 in run 1
      * - fixture and chgtol=1e-16
        - stopped
        - over 1,100 in run 1
        - not run
        - not run
      * - fixture and bypass=1
        - 1 of 4
        - 512 in run 1
        - 1 of 4
        - 466 in run 1

   The first runs of the fixture took 428 s at tt and 426 s at ff_hot and read one input at tt and none at ff_hot off the reference.
   Every other setting that was stopped after one run cost more than that, so none of them could be kept.
   xtrtol=7 alone took 40 % less CPU and scattered the codes by up to 13 LSB13 (fewest_inputs 0 at both corners), because trtol scales every truncation-error tolerance, that of the charge on the floating top plates too.
   chgtol 1e-16 beside it brought back every code of the reference at 1.6 times the CPU of the fixture, and at chgtol 1e-15 it cost more than the fixture and read two inputs at ff_hot off the reference in its first run.
   bypass=1, which lets ngspice skip the evaluation of a device whose terminal voltages have not moved, took 336 s against 369 s for dc_codes at tt side by side with the same codes and residues moved by up to 7 uV, but in the first run of extended_carry it read one input at ff_hot off the reference where the fixture read none, so it was stopped there (its two runs ran beside a two-core sign-off run that a restart of the machine later cut off, not under the load of the rest of the table).
   Kept: the fixture as it was, the cheapest setting with no more inputs off the reference at either corner, so dc_codes, extended_step and supply_ripple were not rerun for the choice.
   At ff_hot code 4095 holds four inputs in the reference as well, so that width is the circuit's, the threshold_spread that stays open there.

Settings of the converter fixture on the cured design
   The reference run of extended_carry at ff_hot was repeated on the design before the cure (`python3 studies/fixture_settings.py OUT reference ff_hot extended_carry`, 4,144 s of CPU) and read 4092 4093 4093 4094 4094 4095 4095 4095 4095 4096 4096 4097 4097 4098 4098 4099, code 4095 four inputs wide.
   On the cured design the reference, the fixture and the fixture at reltol 1e-4 ran side by side at tt and ff_hot, nine simulations at once on the 8-core machine with other runs beside them (`python3 studies/fixture_settings.py OUT reference,present,reltol1e4 tt,ff_hot extended_carry`).

   .. list-table::
      :header-rows: 1

      * - Setting
        - tt, inputs off
        - tt, CPU (s)
        - ff_hot, inputs off
        - ff_hot, CPU (s)
      * - reference (KLU, reltol 5e-6)
        - 0
        - 4,075
        - 0
        - 3,836
      * - fixture (KLU, reltol 5e-5)
        - 0
        - 2,399
        - 0
        - 2,255
      * - fixture at reltol 1e-4
        - 10
        - 2,070
        - 10
        - 1,917

   The reference and the fixture read 4092 4092 4093 4093 4094 4094 4095 4095 4096 4096 4097 4097 4098 4098 4099 4099 at tt, two inputs in every code, and 4092 4093 4093 4094 4094 4095 4095 4095 4096 4096 4097 4097 4098 4098 4099 4099 at ff_hot, where code 4095 now holds three.
   At reltol 1e-4 code 4095 held five inputs and 4098 none at tt, and the codes ran out of order at ff_hot, for 14 % to 15 % less CPU.
   Kept: the fixture as it was, the only setting here that reads the reference at both corners.

Comparator
----------

Decisions leaned toward the previous one
   Cause: a NAND latch hung straight on the StrongARM outputs loaded them by the state it held, and every +-20 uV decision read 1.
   Fix: equal inverters between the StrongARM and a NOR latch.

Input noise of 670 uV
   Cause: a strong tail and no capacitance on the integrating nodes gave 0.18 ns of integration.
   Fix: a long-channel tail that keeps the pair near weak inversion, and 133 fF on each integrating node.

Flicker noise of 185 uV to 200 uV at ff_hot
   Cause: the nfet_01v8 input pair.
   Fix: an nfet_01v8_lvt pair, with about 20 times less flicker noise, at the cost of a larger mismatch coefficient.

Comparator threshold differs between decision positions
   The position runs (model bench, reltol 5e-6, nominal devices, tt, extracted DAC, other cells schematic) read, before the mend, these offsets of each position's flip from the model's prediction: first_after_low and first_after_high -0.070, first_dither -0.055, second_up +0.008, second_down -0.070, third_up +0.039, third_down +0.055, last_kept +0.117 and last_cleared -0.055 LSB.
   The 0.17 LSB between last_kept and first_dither is the 1.4 LSB13 by which codes decided after a run of kept bits read high at the mid-scale carry.
   Read as top-plate differences just before the clock edge, the comparator flipped at +132 uV for last_kept, -124 uV for last_cleared and first_dither, and -256 uV for second_down, so most of the spread is the comparator's and the rest is the DAC level at those codes against the model's weights.
   Tried: the SR latch replaced by two inverters (no flip moved), a pfet holding the tail at vdda through reset (offsets spread 0.23 LSB against 0.19 LSB), and 200 fF on the tail (0.17 LSB to 0.14 LSB over four positions).
   Doubling the integration caps halved the comparator's part, and four times the integration time (caps doubled, tail l = 2) brought the four thresholds within 103 uV, but the decision at ss_cold took 51.6 ns.
   Cause: the thresholds follow the integration time and not the comparator's reset state, which points to the differential part of the kick at the start of evaluation.
   It changes sign between codes 511 and 512 (about -0.45 mV and +0.6 mV in the first 2 ns, runs at reltol 5e-5), as the bottom-plate drivers behind the two top plates differ with the code, and a short integration gives it weight.
   Fix: 266 fF integration caps and a tail of l = 1.75, 3.5 times the integration time.
   The decision at ss_cold then takes 46.4 ns, and the input noise estimate falls to 43 uV to 92 uV (comparator_delay and comparator_noise at the three corners, schematic).
   extended_carry at tt then read 4092 4093 4093 4093 4094 4095 4095 4095 4096 4096 4096 4097 4097 4098 4098 4099, one to three inputs in every code.
   threshold_spread stayed over its limit at ff_hot, 0.080 LSB with the tail at l = 1.5 (three times the integration, 41.2 ns at ss_cold) and 0.072 LSB at l = 1.75.
   The kick was then cured at its source (next two entries), and the integration went back to 133 fF and l = 1.0.

Kick measured by its cause
   The position runs fit each position's threshold to c + sum of w_b s_b(D) over the trial code D and print the kick area, the top-plate difference less its value before the comparator's clock edge, integrated until the StrongARM outputs part.
   On the design of commit 12af53a (266 fF, tail l = 1.75), the model bench (`signoff sim signoff/lepdithersar.toml model --corner CORNER --samples 0`, extracted DAC, other cells schematic) read:

   .. list-table::
      :header-rows: 1

      * - Corner
        - threshold_spread (LSB)
        - w_9
        - w_8
        - w_7
        - w_6 and below
        - residual
        - area at 511, 512 (mV ns)
      * - tt
        - 0.053
        - 0.019
        - 0.009
        - 0.015
        - 0.011
        - 0.000
        - -1.17, +1.26
      * - tt, 1.62 V
        - 0.044
        - 0.009
        - 0.005
        - 0.013
        - 0.010
        - 0.002
        - -1.37, +1.43
      * - tt, 1.98 V
        - 0.064
        - 0.026
        - 0.013
        - 0.019
        - 0.012
        - 0.006
        - -1.07, +1.16
      * - ss_cold
        - 0.038
        - 0.016
        - 0.008
        - 0.011
        - 0.005
        - 0.004
        - -0.94, +0.99
      * - ff_hot
        - 0.072
        - 0.008
        - 0.006
        - 0.021
        - 0.015
        - 0.004
        - -1.70, +1.79

   The weights are in LSB, so bits 8 to 4 together outweighed bit 9 at every corner, and bit 9 grew with the supply.
   The driver resistance bench (`signoff sim signoff/dac.toml driver_resistance`, extracted DAC) gave the reason.
   At tt the pull-ups of bits 9 and 8 were 2.77 kohm and 5.69 kohm at 1.62 V against pull-downs of 2.44 kohm and 5.15 kohm, and 2.94 kohm and 6.01 kohm at 1.98 V against 1.98 kohm and 4.16 kohm, because the pull-down gates took vdda and the pull-ups only vref.
   The pull-ups of bit 7 (11.8 kohm) and of bits 6 to 4 (26.1 kohm) stood against pull-downs of 2.53 kohm, and up over down ran from 0.86 to 2.18 on bits 9 and 8 and from 4.4 to 16.7 on bits 7 to 4 over the corners and both supply ends.
   studies/kick_charge.sp put the charge that the comparator draws from each input, from the clock edge until an output leaves its precharge by 0.1 V, at 5.8 fC at tt (0.91 V, balanced), 5.4 fC at ss_cold and 6.3 fC at ff_hot, and at 7.4 fC to 8.4 fC after a full-scale decision, since the floating tail kept its peak at 1.0 V to 1.3 V.

Kick cured by matched drivers, a tail pull-down and kick cancellers
   Tried first at block level (studies/kick_charge.sp, tt): pfets from the tail to vssa through reset.
   At l = 0.15 the history went but the energy rose from 2.0 pJ to 2.5 pJ, since the tail fell below the pair's reset level and the precharge fed the pair through the whole reset, and lvt devices (l = 0.35, or the body on the tail) took 3.9 pJ to 4.8 pJ.
   Longer ones (l = 1 to 3, standard or hvt) cleared only part of the history, and the tail cannot start at its integrating level (0.34 V at tt) without current through the pair in reset.
   Kept: a pfet of w = 0.42, l = 0.5 from the tail to vssa, on in reset, which takes the tail after a full-scale decision to 0.87 V instead of 1.12 V at about 0.01 pJ.
   Against the charge of the pair, an nfet_01v8_lvt on each input with source and drain on clk hands its channel back to the input as clk rises; at w = 1 it left 1.9, 0.9 and 0.25 fC at l = 0.5, 0.8 and 1.0, and 1.2 was kept.
   With the pair cut from three fingers to two, 133 fF and tail l = 1.0, the charge at 0.91 V is -0.45, -0.11 and -1.12 fC at tt, ss_cold and ff_hot, and 0.29 fC at tt after a full-scale decision.
   Attempt 1, the comparator alone on the old drivers (position runs, tt): threshold_spread 0.059 LSB, areas -0.17 and +0.20 mV ns, but w_7 0.008 and w_6 0.017, over the limit with the shorter integration.
   Attempt 2, the drivers alone with the 266 fF comparator: bits 9 to 4 pulled up and down through equal resistance, with their pull-down gates driven from a NOR on vref, the pull-ups widened (4.5, 2.3 and 4.6 um on bits 9, 8 and 7 to 4) and the pull-downs widened for their 1.2 V gate drive (1.6, 0.8 and 0.7 um), never weakened.
   Up over down then reads 0.99 to 1.11 at tt, 1.14 to 1.56 at ss_cold and 0.81 to 1.07 at ff_hot.
   threshold_spread at tt fell to 0.011 LSB, with areas +0.19 and -0.19 mV ns.
   Attempt 3, both together with 133 fF and l = 1.0: threshold_spread 0.012, 0.009 and 0.032 LSB at tt, ss_cold and ff_hot, areas at 511 and 512 of -0.021 and +0.016, -0.017 and -0.002, and +0.048 and -0.048 mV ns.
   At tt with a supply of 1.62 V and 1.98 V it reads 0.006 and 0.015 LSB, and the difference of the two areas -0.016 and -0.056 mV ns against -2.80 and -2.22 mV ns before.
   At ff_hot the rest is bits 9 and 8 (w_9 0.016, w_8 0.009 LSB), whose pull-downs at l = 0.5 weaken more with heat than the pull-ups.
   The decision for 20 uV takes 12.2 ns, 17.5 ns and 9.3 ns at tt, ss_cold and ff_hot, the comparator takes 1.05 pJ a decision at tt against 1.98 pJ, and the input capacitance is 20.6 fF to 20.7 fF (comparator_delay, schematic).
   With the matched drivers and the earlier comparator, plate_voltages read the lowest plate at -0.068 V to -0.110 V over the corners against -0.158 V in the last sign-off, and track_leak 0.066 mV at ff_hot and 1.62 V against 0.038 mV, from the wider pull-ups.

Sampler
-------

Gate lagging the bottom node at hold entry (1.93 V across the switch)
   Cause: a strong bottom-node reset while the pass device was cut off at once.
   Fix: the gate discharges into the bottom node, the pass device stays on while the bottom falls, and the reset is split into a moderate immediate one and a strong late one.

Guard node at 2.09 V against a grounded bulk
   Cause: the phase edge coupled into a reset device outside the switch well.
   Fix: that device was moved into the switch well.

Bottom node at -0.27 V to -0.41 V at the start of track
   Cause: the node floated while the gate took its charge from the bootstrap capacitor.
   Fix: the late strong hold, a gate precharge from vdda through the clamp, and a slower kick.

Kick device with vin + vdda on its drain
   Cause: the kick path had no guard.
   Fix: a guard transistor in the kick path, with the kick clamp removed.

Hold entry over 6 ns at ss_cold
   Cause: the whole reset had been slowed, leaving 2.3 V across the bit-4 switch once the drivers were enabled.
   Fix: the split reset above.

Release node coupled 0.2 V beyond the rails
   Cause: a long-channel switching device.
   Fix: a short switching device stacked on a long one with a fixed gate.

1.2 uW at ff_hot
   Cause: off-state leakage of wide pfet_01v8 devices at l = 0.15 um.
   Fix: l = 0.3 um on the pass device and the clamp.

DAC
---

lsb_p 62 mV below vssa for a nanosecond
   Cause: a small bit falling fast dragged the other LSB-section plates against weak holding devices.
   Fix: wider holding pull-downs on bits 2 to 0.
   Longer channels that equalised the time constants made it worse, through gate-charge kicks.

Held bottom plates 0.40 V below vssa during a decision
   Cause: when bit 9 fell and bit 8 rose, the bit-9 pull-down (l = 0.15) dropped the top plate 0.6 V in 2 ns.
   bp8, whose pull-up was just turning on, and bp7, held by a minimum pull-down, followed it to -0.40 V and -0.24 V (plate_voltages at tt on the extracted DAC).
   The schematic's estimated wire loads of 35 fF to 67 fF on each bottom net had hidden most of it.
   Fix: the pull-downs of bits 9 and 8 at l = 0.5, three times the minimum, which slows the falling edge.
   The lowest plate is then -0.20 V at worst (ss_cold).

MSB pull-ups leaking into vref during track
   Cause: the lvt pull-ups of bits 9 to 4 at l = 0.35 sit off with their gate at vdda while the plate follows the input to 1.5 V.
   Short-channel threshold roll-off lets each conduct about 40 nA at ff, 125 C and 1.62 V, so the sampled plates read 0.340 mV low (track_leak, schematic).
   Tried first: pfet_01v8 pull-ups at the same widths, which do not settle at ss_cold (592 ns), at four and six times the width (204 ns and 141 ns), and two lvt pull-ups in series (0.117 mV).
   Fix: l = 0.5 on those pull-ups, which gives 0.038 mV at that crossing, held by the project row track_leak, and settles the b9 step in 40 ns at ss_cold.

dither_weights stopped on a too small timestep
   Cause: with both the longer pull-ups and the longer pull-downs, the sparse solver stopped at the b9 edge of one ss_cold mismatch sample (seed 4) on the extracted DAC.
   Fix: KLU in that bench, which gave the same ratios, lsb_section_ratio and settling (39 ns) as a 10 ns maximum step or the gear method, and ran in 55 s against their 82 s and 93 s.

Top plates leaking 1.4 nA at ff_hot with a 1.62 V supply
   Cause: a standard-threshold reset PMOS whose gate sits only 0.12 V above a top plate at 1.5 V.
   The hold drifted by 0.5 mV/us, and settle_ns read 392 ns.
   Fix: a 4 um pfet_01v8_hvt reset switch, which drifts 68 uV over 40 us at that crossing.

Open
----

Model position offsets wider than the comparator thresholds at ff_hot
   `make records` on the cured design put the model's position offsets 0.055, 0.063 and 0.148 LSB apart at tt, ss_cold and ff_hot, while the comparator thresholds of the same position runs spread 0.012, 0.009 and 0.032 LSB.
   An offset is the trial level from the model's weights less the flip, so it also holds the DAC's level at the trial code against the sum of weights that the block run measures one bit at a time at code 512.
   At ff_hot the positions with bit 9 clear (trial codes 511, 384 and 256) read 0.08 to 0.14 LSB lower than the others.
   The model bench of the design before the cure read offsets 0.141 LSB apart and extended DNL 1.26 LSB13 there.
   At extended_carry's sixteen inputs the model with these offsets reads exactly the codes of the reference converter run at each corner (at ff_hot 4092 4093 4093 4094 4094 4095 4095 4095 4096 4096 4097 4097 4098 4098 4099 4099), so at the mid-scale carry it agrees with the transistors.
   It misses 160 extended codes at ff_hot (extended DNL -1.00 to +1.10 LSB13, extended ENOB 11.30 bits), at carries over the whole range (the first at 13-bit codes 31, 103, 159, 199 and 231), where decisions 4 to 9 take offsets that the model draws on a line between decisions 3 and 10 and that no converter run has checked.
   Whether the transfer misses those codes, and why the DAC's level below code 512 differs from the sum of the weights, is not found yet.

Sampler stress 2.011 V at ff_hot after three attempts
   Devices that rest across vdda and vssa sit at 1.98 V at the highest supply, so any edge crosses the limit of sampler_stress.
   The three attempts (2.022 V, 2.013 V and 2.011 V) are recorded in doc/attempts/sampler_stress_1.rst to sampler_stress_3.rst, and the row carries them as out_of_reach.
   The devices on the boosted gate have their own row, sampler_boosted_stress.

Layout
------

LVS found vssa open
   Cause: the vssa tie of each LSB array lay left of the supply rails, so its labels sat on separate nets.
   Fix: the rails run across the extra drain-line positions.

KLayout via3.1 and via3.2 on the n-side bridge
   Cause: the 3.025 um plate put its via array off the 5 nm grid, and snapping each edge after mirroring changed the via sizes.
   Fix: the via-array start and the bridge origin are snapped before mirroring.

No room for the lsb_p reset driver
   Cause: the nine gaps between the columns of the LSB array were too few for seven driver slices and the vssa tie.
   Fix: two extra drain-line positions left of the array, which the buses reach, and one gate-line margin where pull-up and pull-down share a gate.

lsb_section_ratio 0.985 on the extracted DAC
   Cause: the bridge sized as 1 + Cp/63 units from the lsb_x load alone.
   Each unit carries about 1.2 fF of fringe to its bottom net, but the bit-3 unit that the ratio is taken against carries 1.42 fF and the bridge 1.03 fF.
   Fix: a 3.05 um bridge (Cp taken as 2.0 units), which read 1.000 at tt on the extracted DAC.
   The top-plate bars down every gap (below) brought the ratio to 0.9956 at tt, and the bridge became 3.055 um (Cp taken as 2.2 units).
   With the met2 sheet it reads 0.9994, 1.0035 and 0.9942 at tt, ss_cold and ff_hot (dither_weights, nominal devices).
   In the extraction of the present layout, as `signoff sim signoff/lepdithersar.toml dc_codes` writes it, lsb_p carries 34.5 fF (1.7 units) to vssa, mostly to the met2 sheet.
   The rest of Cp covers the fringe of the bridge and of the bit-3 unit.

Bit 8 0.6 LSB light on the extracted DAC
   Cause: the top-plate bars ran down the gaps between inner columns only, so the units of the two edge columns, which hold half of bit 8, had one bar beside them instead of two and 5 % less fringe to the top plate (1.14 fF a unit against 1.21 fF).
   The model's block run read bits 9 and 8 as 512.25 and 255.38 LSB, so code 256 was missing and the model's native SNDR was 57.3 dB at tt, with no mismatch.
   The eight dc_codes inputs sit far from the major carries and did not show it.
   Fix: a bar down every gap, beside the ring too, over the whole height of the units (native SNDR 60.4 dB at tt).

Bits 6 to 3 heavy on the extracted DAC, 24 extended codes missing
   Cause: three paths from bottom nets to the top plate that did not scale with a bit's units.
   Each met2 track coupled to the top plates in every row gap that it crossed, so the few units of bits 6 to 3 high in the shared columns read up to 16 % more fringe a unit than bit 9 (1.42 fF against 1.23 fF).
   The met4 bar that brought each reset switch into the mesh crossed every bus and added 0.12 fF to 0.16 fF to each bottom net, 13 % of a unit for bit 3.
   The bars from the bridge ran on over the first inner column and added 0.19 fF to bit 8 and to b1.
   The model read bit 9 0.21 LSB light against the rest, so the mid-scale carry was 0.5 LSB short, 24 extended codes were missing at tt, and extended_enob read 10.98 to 11.43 bits.
   Tried: vssa met3 strips across the row gaps, which break capm.11 (Magic asks 1.34 um from a MiM plate to unrelated met3), met2 strips there over met1 tracks (bit 3 still 1.6 % heavy), and units of the shared columns reordered by height (no help once shielded).
   Fix: met1 tracks under a vssa met2 sheet over the whole array, cut only around each unit's via pad, the reset lines brought in along the lowest ring gap, and the bridge bars stopped at the ring's gap bar.
   Every bit now carries 1.198 fF to 1.206 fF a unit, the model reads the weights within 0.02 LSB, and extended_enob 12.01 bits at tt.
   The sheet adds about 1.5 fF a unit from the bottom nets to vssa, which the drivers and samplers carry (b9 settles in 28.4 ns at tt against 27.3 ns).


Sampler layout
--------------

Figures are from sampler_switch on the extracted sampler (`signoff sim signoff/sampler.toml sampler_switch --corner CORNER`) unless the schematic is named.

Phase edges past the rails through the channel
   Cause: phi_s and phi_sb ran on neighbouring met2 tracks for about 50 um, 5.9 fF between them in each sampler.
   At ff_hot phi_s rose to 2.066 V and fell to -0.052 V (1.980 V and -0.003 V on the schematic), and max_stress_v read 2.064 V.
   Fix: the vdda track between the two phases, after which phi_s stays within 1.992 V and -0.010 V.

Starved nodes driven past the rails by their neighbours
   Cause: in the first track order starve ran between guard and top (2.2 fF and 2.4 fF), and max_stress_v read 1.948 V at tt against 1.832 V on the schematic with its estimates.
   With starve moved, pstarve ran beside it (2.6 fF), and the jump of starve at the start of track pushed pstarve 83 mV above vdda at ff_hot (max_stress_v 2.063 V).
   Fix: each hold capacitor beside its own starved device, so that the tracks of starve and pstarve share no length, and an empty row between them and release.

Substrate devices too far from a substrate tap
   Cause: with the bootstrap capacitor moved beside the switch well, the first substrate nfets lay more than 15 um from the only vssa tap column (Magic LU.2), because the taps of the isolated p-well do not count.
   Fix: a vssa tap column on each side of the substrate devices.

Smaller rule errors while drawing
   A tap column's mcon sat where its li had not begun (ct.4), two stubs of one net 0.3 um apart put their via1s 0.15 um apart (via.2), hold capacitors 0.4 um apart broke capm.2a, capm.2b and Magic's 1.34 um from a MiM plate to unrelated met3 (capm.11), and the first pfet of an n-well had its poly contact 0.165 um from a vssa tap column (licon.14, psdm.1).
   Fixes: the stub mcon 0.5 um into the column, stubs of one net either coincide or keep the full pitch, 1.6 um between capacitor plates, and the n-well 1 um past the tap column.

boosted_stress_v above 1.98 V at ff_hot, out of reach
   The pass device and the guard rest at exactly vdda - vssa in hold: the pass device has control at top (vdda) and its drain on the gate at vssa, and the guard has its gate on vdda with the gate node and bottom at vssa.
   At ff_hot that is 1.97999 V, and at the fall of phi_sb the gate, guard and bottom nodes dip 10 mV to 24 mV below vssa (charge from the turning-off reset and the clamp), so any edge crosses the limit, as it does for max_stress_v.
   sampler_switch reads 2.005 V at ff_hot (switches 1.852 V, pass device 1.991 V, guard 2.005 V), 1.834 V at tt and 1.664 V at ss_cold.
   The schematic reads 2.002 V at ff_hot with its estimates and 2.000 V without them, so the layout neither causes nor can cure it.
   Three attempts are recorded in doc/attempts/sampler_boosted_stress_1.rst to sampler_boosted_stress_3.rst.
   The row is met only when top rests below vdda at ff_hot, which needs about 70 nA of bleed through a weak feed and costs power, boost and turn-off time, so the design keeps top at vdda and the row carries out_of_reach.

Leakage divider for the guard gates slow to settle
   Cause: high, held below vdda by a diode-connected pfet and an off nfet, runs on leakage alone and had not settled 45 us after the supply ramp.
   It sat 0.01 V to 0.15 V below vdda at ff_hot on the schematic and 0.22 V to 0.36 V on the extracted cell, where the weaker guards slowed the turn-off from 0.51 ns to 0.64 ns.
   Fix: a shorter diode (l=0.5), a wider sink (w=1) and 10 um x 10 um of capacitor to vdda, after which high stayed 0.11 V to 0.20 V below vdda and off_delay_ns read 0.56 ns.

Weak feed lifted past vdda
   Cause: at the start of track, top returned charge through the charger into feed, which only a 20 um pfet ties to vdda, and lifted it 55 mV above vdda at ff_hot (max_stress_v 2.035 V).
   Fix: a 5 um x 5 um capacitor from feed to vdda, after which max_stress_v read 2.005 V.

Bootstrap capacitor empty at the first track at ss_cold
   Cause: the 20 um feed charged the bootstrap capacitor to only 1.14 V of 1.62 V in the 2 us between the supply ramp and the first track, so boot_ready_pct read 70 %.
   Fix: the feed at l=8, which reads 99.6 %.

One tap column for a wide n-well
   Cause: with five devices in the vdda n-well, the first p-diffusion lay more than 15 um from the tap column at the far end (Magic LU.3).
   Not fixed, because the design was not kept. A tap column at each end of the well would cure it.

Comparator layout
-----------------

Figures in this section are from `signoff sim signoff/comparator.toml comparator_delay` on the extracted core and latch, nominal devices.

LVS found the pair's sources and drains open
   Cause: the met1 strips from the tail row and the x rows stopped 0.1 um from the diffusion edge, short of the contact rows' met1, which the kit's contact row starts 0.195 um in.
   Fix: the strips overlap the contact rows by 0.4 um.

capm.2b and capm.11 between the integration caps
   Cause: the two bottom plates lay 0.92 um apart and the x node's met3 landing 1.11 um from a plate, against 1.2 um between bottom plates and 1.34 um from a MiM plate to unrelated met3.
   Fix: the caps 1.6 um apart and the landing 1.8 um out from the capm edge.

Offset of -0.16 mV at ff_hot from the output nodes
   Cause: the cross-coupled gates were reached by two met2 bars at different heights between the nmos and pmos rows, first with outp nearer the pmos row and then with a crossing where outp dipped to met1 under outn over the n-well.
   Either way outp carried about 0.1 fF more than outn, and the schematic moves 1.1 mV for every fF on outp at ff_hot.
   The clk bar over the pmos gates also passed over the middle and coupled 0.012 fF more to outp.
   Fix: outn low and outp high without a crossing, between two vdda met2 shields, the n-well edge above both bars, and the clk bar in two halves over the precharge gates only.
   The core's outp and outn now differ by at most 0.0024 fF to any net (vdda) and 0.0033 fF in all.

Latch cell loaded outp 0.075 fF more than outn
   Cause: in a plain row the outp inverter stood between the NOR latch and the output buffer and coupled to q, qb and setn, while the outn inverter stood at the row's end.
   Fix: the latch cell mirrors about its middle, inverters at both ends and the output buffer on the axis, and outn and outp carry equal capacitance to every net.

Offset of +0.04 mV from the input crossing
   Cause: where inp and inn cross at the axis, inn hopped to met3 and picked up 0.065 fF more clk than inp.
   A hop to met1 balanced clk but coupled inn 0.13 fF more to the tail.
   Fix: the tail and its pull-down take a gate contact on both sides, inn hops to met1 over a short span, and a vssa guard (met2 from dummy to dummy, met1 under the crossing) lies between the input bars and the tail.
   clk reaches inp and inn within 0.002 fF, and the offset reads -0.020, -0.016 and -0.020 mV at tt, ss_cold and ff_hot.

comparator_noise stopped at its first step on the extracted core
   Cause: at the default reltol, the frozen core with its pins held by 1 H inductors failed with "timestep too small" at 2e-16 s.
   Fix: reltol 1e-5 in the deck, as in comparator_delay, which reads 85.4 uV at tt and 128.3 uV at ff_hot on the extracted core.

Phase generator layout
----------------------

Figures are from `signoff run signoff/nonoverlap.toml` and `signoff sim signoff/nonoverlap.toml nonoverlap_timing --corner tt` on the extracted cell.

Series pmos of the output drivers drawn as one stack
   Cause: the script joined two devices into one diffusion wherever a node met exactly two sources or drains, and the n and p drains of each output driver meet exactly so (phi_tb, 2 um pfet drawn on the n row).
   Fix: a node is shared only between devices of the same type and never when it is a port, so only the NOR pull-ups are stacked.

Phase generator wiring drew 0.44 uW at tt against 0.30 uW on the schematic
   Cause: the met3 tracks lay above the pmos row, so every contact reached its track by a met2 line of up to 9 um, and port tracks ran on to the cell's edge (223 fF of wiring, phi_t 33 fF and track 32 fF).
   Fix: the tracks between the two rows and no port track longer than its pins, which gives 176 fF of wiring, every net but track and en_late under 6 fF, and 0.37 uW.
   The clock chain (clk, clk_cmp_int, clk_cmp_b and clk_cmp, about 10 fF together) toggles at 1.4 MHz in every frame, so most of what is left is its wiring and the wider drain diffusions of the contacts that carry a met2 line.

Extracted core
--------------

Converter and position runs failed to converge with the extracted sampler
   Cause: with every cell extracted, klu stopped with "timestep too small" 1.3 ps into a position run at tt (first_after_low), and 2.9 us and 4.6 us into plate_voltages and power; the runs that went on took four to eight times the CPU of the same benches with only the DAC extracted.
   Dropping any of several small sets of the sampler's coupling capacitors, or running the sparse solver, let the same position run finish, so no single capacitor is to blame, and the operating points of the two netlists agree to 10 uV.
   Fix: `.options rshunt=1e14` in the converter fixture and the position runs, a leak of 10 fA per volt from every node to ground, which moves a held top plate by under 1 uV in 40 us.
   The position run first_after_low then reads decision 1, a top-plate difference of -18.62 uV and a kick area of 0.2012 mV ns, against -18.63 uV and 0.2019 mV ns with the sampler's schematic and -18.61 uV and 0.2014 mV ns with a shunt capacitance (cshunt=1e-17) in place of the leak.

comparator_noise stopped in its first steps on the extracted core at tt and ss_cold
   Cause: in the clean-clone CI run of commit 8d7f2ef the frozen core (integration caps at 7.6 um) stopped with "timestep too small" at 0.2 ps, as the converter runs had before the leak was added, and the stretch row had no value at two corners.
   Fix: `.option rshunt=1e14` in benches/comparator_noise.sp, after which the bench reads 89.0, 62.6 and 133.5 uV at tt, ss_cold and ff_hot (`signoff sim signoff/lepdithersar.toml comparator_noise --corner C`), and 133.5 uV at ff_hot as without the leak.

Analog power above the project's 2.5 uW on the extracted core (open)
   `signoff sim signoff/lepdithersar.toml power --corner tt` reads 2.787 uW with every cell extracted (1.847 uW from vdda and 0.939 uW from vref), against 2.445 uW with the DAC alone extracted.
   The locked limit is 8 uW. The project's own budget of 2.5 uW was set on the schematic cells with 2 % of margin.
   The block benches put the rise in the comparator, whose drawn core carries 13 fF of wiring on xp and xn, the phase generator's clock chain and the two samplers' phase and well capacitance.
   Attempt 1: integration caps of 7.6 um instead of 8 um, so that caps and wiring give the 133 fF of the schematic again, which took the comparator from 1.156 pJ to 1.070 pJ a decision at tt (1.033 pJ on the schematic) with the offset at -0.020 mV and the noise at 133.5 uV at ff_hot.
   Attempt 2: the phase generator's tracks between its rows, from 0.44 uW to 0.37 uW at tt.
   The row stays in signoff/pending with its figure.
