Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan, and each finding below was shown with a failing case.
A second reading of the plan against the specification added finding 9, which changed the sampling scheme.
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
     - The LSB section and bridge are drawn as a sub-array with no top_x wire over them (layout phase).
     - Later work: dither_eighth on the extracted DAC in signoff/dac.toml, listed in signoff/pending.
   * - 4
     - A 3 % parasitic on lsb_x makes the LSB section 2.9 % light, so codes at D[2:0] = 111 are 1.24 LSB wide and extended_step can read a step of 1.
     - serious
     - The bridge is 1 + Cp/63 units, sized from the estimated lsb_x load.
     - dither_weights prints lsb_section_ratio, held within 1 % by the project row lsb_section_weight, and extended_step runs at every corner (function_corners).
   * - 5
     - done defined as a code change gives one pulse for a DC input.
     - minor
     - done pulses once per registered result.
     - supply_ripple and dc_codes read one code per frame. The logic bench that counts done pulses is later work.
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
     - Later work: the model prints extended_enob (stretch row).
   * - 9
     - Top-plate sampling clips inputs from +-1.15 V to +-1.2 V. At +1.2 V the ideal code is 1045 against 1023, all inputs above 1.152 V read 1023, and an endpoint fit leaves about 19 LSB at +-1.05 V.
       Every bench stopped inside the smaller range, so no row saw it.
     - serious
     - The input is sampled on the bottom plates of bits 9 to 4 (126 of 127.875 units) while the top plates are held at vref, and bit 3 tracks in the state opposite to D = 512 so that the transition from 511 to 512 lies at vd = 0.
       The range is -1.219 V to +1.217 V at any top-plate gain.
     - dc_codes runs from -1.19 V to +1.19 V, and the project row input_range holds full_scale_v at 1.2 V or more at every corner (1.215 V at worst in the sign-off run, on the schematic).
