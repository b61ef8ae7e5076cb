Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and each finding below was shown with a failing case.
A second reading of the plan against the specification added finding 9, which changed the sampling scheme.
A reading of the first landing, checked with runs of its netlist, added findings 10 to 14.
A reading of the released design added findings 15 to 21, and a reading of the plan for one threshold at every decision added findings 22 to 27 (findings 17, 19 and 21 concern a background calibration that is not built).
A reading of the plan for the kick's cure added findings 28 to 32.
The table keeps the failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the LSB-section node sampled at the input, a +1.05 V input drives lsb_n to -0.65 V and lsb_p to 2.45 V, so junctions forward-bias and a thin-oxide device sees 2.45 V.
     - serious
     - lsb_p is reset to vssa and lsb_n to vref during track, and the LSB-section bits only rise on the p side and only fall on the n side.
     - dc_codes prints lsb_min_v and lsb_max_v at every corner, held by the project rows lsb_node_low (-0.1 V) and lsb_node_high (1.3 V).
       The bridge couples 1/65 of the top-plate swing into lsb_x, so the sign-off run read -0.083 V and 1.223 V at worst on the schematic, far from junction turn-on.
   * - 2
     - Top-plate sampling converts only plus or minus g vref, so a -0.5 dBFS model sine clipped at g = 0.94.
     - serious
     - Replaced by the fix of finding 9, which makes the range independent of g.
       Top-plate parasitics are still held under 4 % of the array.
     - dc_codes prints gain_error_pct and full_scale_v.
   * - 3
     - Direct coupling from an LSB-section bottom plate to top_x counts 64 times, and 0.1 fF moves dither_eighth by 35 %.
     - serious
     - The LSB section and bridge are drawn as a sub-array of their own with no top_x wire over them.
     - dither_eighth on the extracted DAC in signoff/dac.toml and in signoff/lepdithersar.toml, and the project row lsb_coupling, which holds the largest extracted capacitance from an LSB-section bottom net to top_x under 0.03 fF (dac_coupling bench).
   * - 4
     - A 3 % parasitic on lsb_x makes the LSB section 2.9 % light, so codes at D[2:0] = 111 are 1.24 LSB wide and extended_step can read a step of 1.
     - serious
     - The bridge is 1 + Cp/63 units, sized from the estimated lsb_x load.
     - dither_weights prints lsb_section_ratio, held within 1 % by the project row lsb_section_weight, and extended_step runs at every corner (function_corners).
   * - 5
     - done defined as a code change gives one pulse for a DC input.
     - minor
     - done pulses once per registered result.
     - supply_ripple and dc_codes read one code per frame, and the logic bench (python3 -m lepdithersar.logic, row logic_bench) counts done pulses against output samples in both modes, through mode changes and resets in mid-frame, on the RTL and on its synthesised netlist.
   * - 6
     - The vref pull-ups have only 1.2 V of gate drive, with 0.25 V of overdrive at ss_cold.
     - minor
     - pfet_01v8_lvt pull-ups sized for settling at ss_cold.
     - dither_weights prints settle_ns at every corner, held under 300 ns by the project row dac_settling (43 ns at worst).
   * - 7
     - A frame is exactly two ripple periods, so one arbitrary phase repeats in every frame.
     - minor
     - Two ripple phases (an edge at the sample instant and one at the first decision), with the worse one reported.
     - supply_ripple at every corner.
   * - 8
     - Mismatch, kT/C and comparator noise alone give 11.7 bits, and the lsb_x weight error with 0.25 mV of distortion brings extended mode to 10.9 bits.
     - minor
     - Bridge sizing (finding 4) and a 0.10 mV distortion budget.
     - The model bench prints extended_enob at every corner (stretch row extended_enob), from block runs of the extracted DAC.
   * - 9
     - Top-plate sampling clips inputs from +-1.15 V to +-1.2 V. At +1.2 V the ideal code is 1045 against 1023, all inputs above 1.152 V read 1023, and an endpoint fit leaves about 19 LSB at +-1.05 V.
       Every bench stopped inside the smaller range, so no row saw it.
     - serious
     - The input is sampled on the bottom plates of bits 9 to 4 (126 of 127.875 units) while the top plates are held at vref, and bit 3 tracks in the state opposite to D = 512 so that the transition from 511 to 512 lies at vd = 0.
       The range is -1.219 V to +1.217 V at any top-plate gain.
     - dc_codes runs from -1.19 V to +1.19 V, and the project row input_range holds full_scale_v at 1.2 V or more at every corner (1.215 V at worst in the sign-off run, on the schematic).
   * - 10
     - At track start the top plates go to vref while the bottoms of bits 9 to 4 float until phi_s closes, and a full-scale step then kicks the top plate.
       No bench watched the plates.
     - serious until measured
     - The bench plate_voltages steps the input by a full scale in alternate frames at every corner, with the project rows plate_peak (1.98 V), plate_low (-0.3 V), plate_above_supply and plate_above_low_supply (0.3 V above vdda, the second at ff_hot with 1.62 V).
       On the extracted DAC it found the worst dip in a decision, not at track start, and the pull-downs of bits 9 and 8 were lengthened (doc/failures.rst).
     - plate_voltages at every corner, on the extracted DAC: 1.866 V at the highest and -0.159 V at the lowest (both ff_hot) and 0.077 V above vdda (ss_cold) in the sign-off run named in doc/datasheet.rst.
   * - 11
     - A frame cost about 100 s and CI 68 of its 120 minutes, 58 of them in the single 25.5-frame run of supply_ripple.
     - serious
     - KLU at reltol 5e-5, chosen from runs side by side that kept every code of dc_codes, extended_step and supply_ripple, and supply_ripple as three runs of 9.5 frames side by side.
     - The frame time and CI time in the README (23.5 s a frame against 49.1 s, side by side, and the time of .ci/run), and the entries "A frame took 49 s and CI 68 minutes" and "Codes moved by 1/8 LSB with KLU at reltol 1e-4" in doc/failures.rst.
   * - 12
     - The older cap_mim_m3_1 card gives six times the mismatch of the continuous models that the sign-off simulates.
     - minor
     - The model takes its weights from block runs under the kit's own draw and prints native SNDR at the older card's sigma as a margin figure.
     - The model bench, 10 samples at ss_cold for the row model_sndr, prints native_sndr_older_card_db beside native_sndr_db, and doc/datasheet.rst states which card sets the figures.
   * - 13
     - At 420 codes per volt, inputs of +-0.85 V fall exactly on code edges, so an ideal quantizer reads 0.71 LSB after the endpoint fit and the figure jumps between corners.
     - serious
     - The eight inputs sit at the centres of codes 12 + 143 k.
     - dc_codes, where every input reads its ideal code at every corner on the extracted DAC, and tests/test_linearity.py, where an ideal quantizer at those inputs reads 0 and one code off reads 1 LSB.
   * - 14
     - In extended passes 2 to 4 the LSB nodes sit away from their resets with the resets off for 40 us, and the droop figure was taken at a code where lsb_p cannot leak.
     - minor
     - dither_weights holds every LSB-section bit high for its 40 us hold, which leaves both LSB nodes furthest from their resets, and prints the drift referred to the input.
     - The project row lsb_hold_drift (1/16 LSB) at ff_hot with 1.62 V and 1.98 V, which read 0.0048 LSB and 0.0117 LSB on the extracted DAC in the sign-off run named in doc/datasheet.rst.
   * - 15
     - model_agreement compares integer codes at code centres, so a model with ideal weights and no block runs also reads 0, and about 1.5 LSB of model error passes.
     - serious
     - model_agreement also prints residue_agreement_lsb, the top-plate difference after the last decision referred to the input against the model's held input less its DAC level at the decided code.
     - The project row residue_agreement (0.15 LSB) at every corner, which read 0.055, 0.048 and 0.064 LSB at tt, ss_cold and ff_hot (model_agreement, schematic with the extracted DAC), and tests/test_agreement.py, where one bit weight or the input gain moved by 0.2 LSB reads at least 0.2 LSB on a recorded run and a missing or garbled residue fails.
   * - 16
     - The comparator's clock-edge kick is not in the model, and the transistors put the 511 to 512 transition at -0.06 to +0.18 LSB against the model's +0.005 LSB.
     - serious until measured
     - The position runs measure the threshold at nine decision positions on nominal devices, and the model adds each position's offset to the comparator-alone threshold (a mismatch sample takes the offsets at half the spread limit either way, because the runs are not repeated per sample).
     - threshold_spread and the model's extended figures at every corner, and the test in tests/test_agreement.py in which the model with the positions measured before the mend reads the recorded carry codes within 1 LSB13.
   * - 18
     - A flat extracted comparator would stop the model benches, which freeze the inner comparator_strongarm.
     - loses rows
     - The comparator is drawn as two leaf cells, comparator_strongarm and comparator_latch, each with its layout key, under the hierarchical comparator, which the command benches write into their decks because the sign-off's netlist holds only the leaves.
     - The model bench and model_agreement at every corner, and comparator_noise on the extracted core, in the clean-clone CI run (README, Simulation time); tests/test_spice_run.py for the parent written into the decks.
   * - 20
     - CI time with four more drawn cells and the calibration windows.
     - loses margin
     - The calibration is not built. The small analog configurations run two jobs each, side by side, before the converter's, and extended_carry's four runs go side by side where the machine has six cores or more, with the converter's sign-off three jobs fewer. studies/frame_time.py measures a converter frame with every cell extracted against one with the DAC alone extracted.
     - The frame times and the CI time of the clean-clone run in the README (Simulation time), and tests/test_spice_run.py for the decks run side by side within their count.
   * - 22
     - Inputs at the centres of 13-bit codes 4088 to 4103 read 4095 three times at tt, because codes decided after a run of kept bits read about 1.5 LSB13 higher than those decided by the first decision of a pass.
     - breaks the function
     - The comparator's integration is 3.5 times longer (266 fF caps, tail l = 1.75), which averages the code-dependent kick at the clock edge (doc/failures.rst).
     - extended_carry at tt (carry_fewest, carry_most), which read 2 and 4 before the mend and 1 and 3 after it, and threshold_spread at every corner.
   * - 23
     - The floating tail holds the peak of the plates, so decisions do not start alike.
     - serious
     - A pfet holding the tail at vdda was tried and made the spread larger (0.23 LSB against 0.19 LSB at tt), since the thresholds follow the kick and not the tail's start. It is not built.
     - The position runs of that attempt, recorded in doc/failures.rst.
   * - 24
     - A spread of code minus ideal code at inputs 1/8 LSB apart passes a missing code.
     - serious
     - extended_carry reads sixteen inputs 1/16 LSB apart and holds the fewest and the most inputs of any inner code to 1 and 3.
     - extended_carry at tt, and tests/test_conversion.py, where an ideal converter at several offsets reads 2 and 2, a missing code 0 and a doubled code 4.
   * - 25
     - The residue agreement cannot see a threshold.
     - serious
     - The positions' thresholds are checked by the model reproducing recorded transistor codes at the carry.
     - tests/test_agreement.py on tests/cases/model/carry_before_mend.json: the codes of the case at 1/8 LSB and of extended_carry before the mend, within 1 LSB13, with code 4095 read as often as recorded, and a model without the positions does not.
   * - 26
     - A block run without samplers cannot set the input, and position runs repeated per sample cost about 8,000 s of CPU.
     - serious
     - The position runs drive both samplers through the input's source impedance, the extracted DAC, the comparator and the phase generator at the logic's timing, and run once a corner on nominal devices inside the model bench.
     - The model bench at every corner, its CPU in the README's table, and the tolerance record in doc/failures.rst.
   * - 27
     - A tail reset to vssa disables the comparator.
     - serious if built that way
     - Not built.
     - analog_power at tt and comparator_decision at every corner with the mended comparator.
   * - 28
     - The offsets recorded before the longer integration fit offset = c + sum of w_b s_b(D) within 0.011 LSB with w_9 = 0.040, w_8 = 0.034, w_7 = 0.056 and bits 6 and below 0.038 LSB, so bits 8 to 4 carry as much of the kick as bit 9, and matching bits 9 to 7 alone would leave about 0.076 LSB.
     - serious
     - The pull-up and pull-down of every bit from 9 to 4 are matched, and the position runs print the fitted terms w_9, w_8, w_7 and w_6 (bits 6 and below) with their residual.
     - The model bench at the three corners before and after the cure (doc/failures.rst): w_7 and w_6 fell from 0.011 to 0.021 and 0.005 to 0.015 LSB to 0.002 LSB or less, and threshold_spread to 0.012, 0.009 and 0.032 LSB at tt, ss_cold and ff_hot.
   * - 29
     - The pull-down gate took vdda from its pre-driver and the pull-up only vref, so up over down moved by 1.3 to 1.5 times between supplies of 1.62 V and 1.98 V.
     - serious
     - The NOR that drives the pull-down gates of bits 9 to 4 runs from vref, so both devices have 1.2 V of gate drive at any supply.
     - driver_resistance in signoff/dac.toml at the three corners and both supply ends (0.99 to 1.11 at tt, 1.14 to 1.56 at ss_cold, 0.81 to 1.07 at ff_hot), and the position runs at tt with 1.62 V and 1.98 V, threshold_spread 0.044 and 0.064 LSB before the cure and 0.006 and 0.015 LSB after (doc/failures.rst).
   * - 30
     - Matching by weaker pull-downs brings back the plate dips below vssa, and stronger pull-ups leak more into vref in track.
     - serious
     - The pull-ups are widened, and the pull-downs are widened as well so that their R at 1.2 V of gate drive is no higher than before at 1.62 V.
     - plate_voltages and track_leak in the clean-clone CI run of commit 53a8bb1 (schematic cells, extracted DAC): lowest plate -0.068 V to -0.111 V over the corners, and track_leak 0.066 mV at ff_hot and 1.62 V against 0.3 mV.
   * - 31
     - Compensating charge from the falling clock adds to the kick, and a capacitor or a half-size dummy large enough to cancel it exceeds the 2 fF left under the input capacitance row.
     - serious
     - A tail pull-down in reset takes the history out of the tail, and an lvt nfet on each input with source and drain on the rising clock hands back its channel charge as the pair forms its own; the input pair went from three fingers to two, which freed the room and shrank the charge.
     - comparator_input_cap at every corner (20.5 fF to 20.7 fF, schematic) and threshold_spread (0.012, 0.009 and 0.032 LSB) in the clean-clone CI run of commit 53a8bb1.
   * - 32
     - The CPU steps of the plan do not reach 7,200 s, and a command bench that starts all its decks at once puts more ngspice processes than cores on the machine (two sign-off jobs on 2 cores could run seven), so every run takes more CPU and benches run past their time-outs.
     - serious
     - .ci/run takes as many sign-off jobs as nproc gives, every command bench runs its decks one after another, and the flow takes one core, so no more simulations than cores run at once.
       The converter fixture keeps KLU at reltol 5e-5, chosen against a reference run of extended_carry at ten times tighter tolerance at tt and ff_hot, since xtrtol=7 scattered the codes and the settings that held them cost more.
       dc_codes, supply_ripple and extended_step stop one clock after their last code, the planted bridge fault reruns two mismatch samples instead of ten, and extended_carry's rows come first among the project rows so that its serial runs start early.
     - The settings record and the 2-core entry in doc/failures.rst, the README's CPU table with the position runs on a line of their own, and the clean-clone run of .ci/run of commit d43abd7 on two cores: exit 0 in 79.4 minutes and 9,302 s of CPU, over the 7,200 s aim, which stays in signoff/pending.
   * - a
     - benches/nonoverlap_timing.sp included the standard cells through a fixed install path.
     - minor
     - It includes them through $PDK_ROOT as every other deck does.
     - nonoverlap_timing at tt gave the same gaps (12.438, 12.102 and 12.34 ns) before and after.
   * - b
     - The clock period was written in five decks under three names.
     - minor
     - benches/clock.spice gives tclk once, as a parameter and as a .control value, and every bench includes it.
     - comparator_delay, sampler_switch, nonoverlap_timing, the model bench and dc_codes at tt gave the same figures, except comparator_delay, whose period had been written as 714.29n (every figure identical with that value put back).
   * - c
     - The lsb_p dip and the b9 settling were given in two or three files with different values, and layout/dac.py retold the history of the layout.
     - minor
     - The reason stays beside the device or constant without a figure, and the history with its figures is in doc/failures.rst.
     - cells/dac.spice regenerated with only comment lines changed, and the layout byte-identical but for the write date.
   * - d
     - doc/datasheet.rst said tt for rows that run once or at the flow's own corners, and printed margins to four digits.
     - minor
     - The At column names where such a row runs, and margins print three significant digits.
     - tests/test_datasheet.py.
   * - e
     - The README's results were a typed list, which no run rewrote when the figures moved.
     - minor
     - lepdithersar.datasheet writes the README's results table between two markers from the same run's spec/values.csv as the datasheet, and names each bench's netlist from the drawn cells it holds.
     - tests/test_datasheet.py, and the table of the clean-clone CI run in the README.
   * - f
     - doc/crossings.rst and doc/mismatch.rst were run on the DAC before its met2 sheet and on schematic cells.
     - minor
     - Both were run again on the drawn core, `make crossings` and `make mismatch`.
     - doc/crossings.rst and doc/mismatch.rst, each naming its run.
   * - g
     - No short run saved the waveforms of a conversion for debugging.
     - minor
     - `make debug` runs one converter frame at tt on the extracted core with every node saved, into build/debug/spec/debug_frame/tt/debug_frame.raw.
     - The make debug run recorded in the README (Use).
   * - h
     - First output sample after power-up 134 LSB off at 1.62 V, because reset held track high and bootstrap capacitors charge only in hold.
     - serious
     - Reset holds track low.
     - first_sample, first_sample_low_supply and the logic bench's check of track in reset.
