Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and each finding below was shown with a failing case.
A second reading of the plan against the specification added finding 9, which changed the sampling scheme.
A reading of the first landing, checked with runs of its netlist, added findings 10 to 14.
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

