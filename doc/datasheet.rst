.. doc/datasheet.rst is written by python3 -m lepdithersar.datasheet from doc/datasheet.in.rst and a sign-off run; edit the template, not the datasheet

lepdithersar datasheet
======================

lepdithersar is a differential 10-bit, 100 kS/s successive-approximation ADC on SKY130 for the housekeeping channel of a power-management chip.
Its extended mode holds one sample for four conversions and shifts the capacitor DAC by 1/2, 1/4 and 1/8 LSB in a binary search, which gives a 13-bit code at 25 kS/s.
The input is sampled on the bottom plates of the DAC's six largest bits with the top plates held at the reference, so the converted range does not depend on the top-plate parasitics.
There is no trim.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, +-1.2 V at 0.9 V common mode
   * - vref
     - in
     - 1.2 V reference, the charge source of the DAC
   * - vdda, vssa
     - supply
     - analog supply, 1.62 V to 1.98 V
   * - vddd, vssd
     - supply
     - logic supply, same range
   * - clk
     - in
     - 1.4 MHz conversion clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - mode
     - in
     - 0 native, 1 extended; taken at the first frame of each output sample
   * - code[12:0]
     - out
     - offset binary, rising with vinp - vinn; the native code is in code[9:0] with code[12:10] = 0
   * - done
     - out
     - high for one clock each time a result is registered, also when the code is unchanged

Transfer
--------

With vd = vinp - vinn and LSB = vref/504 = 2.381 mV, the ideal transfer is code10 = floor(512 + vd/LSB) and code13 = floor(4096 + 8 vd/LSB), clipped.
The LSB is 1.6 % larger than 2 vref/1024 because the input is sampled on 126 of the DAC's 127.875 units, so the converted range is -1.219 V to +1.217 V.
In extended mode codes 0 to 7 never occur, because a dither shift only lowers the converted input, and code13 saturates at 7 below -1.216 V.
Offset and gain are reported raw, and every code error is taken after an endpoint fit.

Timing
------

A frame is 14 clocks (10 us at 1.4 MHz).
The logic acts on rising clock edges and the comparator decides on falling edges while convert is high.

.. list-table::
   :header-rows: 1

   * - Clocks
     - Native mode and first extended pass
     - Extended passes 2 to 4
   * - 0 to 2
     - track: top plates at vref, bits 9 to 4 at the input
     - hold: DAC back to code 512 with the pass's dither shift
   * - 3 to 12
     - ten decisions, bit 9 first
     - ten decisions
   * - 13
     - result registered; native mode: code and done
     - pass registered; after pass 4: code and done

In native mode done comes every frame (100 kS/s).
In extended mode it comes after every fourth frame (25 kS/s), and the code is 8 N0 + 4 b2 + 2 b3 + b4, where N0 is the first pass's code and each b is 1 when its pass's code does not fall below N0.
After reset the first done comes at the end of the first complete output sample.

Electrical characteristics
--------------------------

Every figure below comes from one run of .ci/run in a clean clone of commit 53a8bb1 restricted to two cores (taskset -c 0,1, with no other simulation on those cores; signoff run signoff/lepdithersar.toml with two jobs, 4942 s for the whole of .ci/run), on 2026-12-25.
Each row shows the worst reading over its corners (tt: 1.8 V, 25 C; ss_cold: 1.62 V, -40 C, slow devices, high passives; ff_hot: 1.98 V, 125 C, fast devices, low passives), its mismatch samples and its extra supplies.
The margin is the distance inside the nearer limit in the row's unit.
The DAC is drawn and extracted (capacitance only) in every bench that contains it, and the other analog blocks are schematics with junction areas.
The model rows come from the Python model, whose bit weights, comparator threshold and noise come from block runs of the extracted DAC and the comparator schematic at the same corner and sample.
Comparator noise is an estimate from .noise, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Source
     - Worst
     - At
     - Limit
     - Margin
     - Status
   * - dc_linearity
     - dc_codes.max_error_lsb
     - extracted DAC, other blocks schematic
     - 0.0012
     - tt, worst of 3
     - at most 1.5 LSB
     - 1.5
     - met
   * - dither_half
     - dither_weights.half_ratio
     - extracted DAC, other blocks schematic
     - 0.9993
     - ss_cold sample 1, worst of 24
     - 0.65 to 1.35
     - 0.349
     - met
   * - dither_quarter
     - dither_weights.quarter_ratio
     - extracted DAC, other blocks schematic
     - 0.9986
     - ff_hot sample 8, worst of 24
     - 0.65 to 1.35
     - 0.349
     - met
   * - dither_eighth
     - dither_weights.eighth_ratio
     - extracted DAC, other blocks schematic
     - 1.001
     - ff_hot sample 2, worst of 24
     - 0.65 to 1.35
     - 0.349
     - met
   * - extended_step
     - extended_step.code_step
     - extracted DAC, other blocks schematic
     - 3
     - tt
     - 2 to 4 LSB13
     - 1
     - met
   * - supply_ripple
     - supply_ripple.mean_shift_lsb
     - extracted DAC, other blocks schematic
     - 0
     - tt, worst of 3
     - at most 0.5 LSB
     - 0.5
     - met
   * - analog_power
     - power.analog_power_uw
     - extracted DAC, other blocks schematic
     - 2.45
     - tt
     - at most 8 uW
     - 5.55
     - met
   * - function_typical
     - extended_step.mode_agreement_lsb
     - extracted DAC, other blocks schematic
     - 0
     - tt
     - at most 1 LSB
     - 1
     - met
   * - function_corners
     - extended_step.code_step
     - extracted DAC, other blocks schematic
     - 3
     - tt, worst of 3
     - 2 to 4 LSB13
     - 1
     - met
   * - model_sndr
     - model.native_sndr_db
     - model, block runs on the extracted DAC
     - 60.56
     - ss_cold sample 3, worst of 10
     - at least 57 dB
     - 3.56
     - met
   * - model_agreement
     - model_agreement.agreement_lsb
     - extracted DAC, other blocks schematic
     - 0
     - tt, worst of 3
     - at most 1 LSB
     - 1
     - met
   * - logic_bench
     - logic.failures
     - RTL and netlist in Icarus
     - 0
     - once, in Icarus
     - at most 0
     - 0
     - met
   * - logic_reset
     - logic.unknown_outputs
     - RTL and netlist in Icarus
     - 0
     - once, in Icarus
     - at most 0
     - 0
     - met
   * - flow_setup_slack
     - flow.setup_slack_ns
     - routed logic, OpenROAD
     - 54.59
     - slow and fast corners of the flow
     - at least 0 ns
     - 54.6
     - met
   * - flow_hold_slack
     - flow.hold_slack_ns
     - routed logic, OpenROAD
     - 0.1449
     - slow and fast corners of the flow
     - at least 0 ns
     - 0.145
     - met
   * - flow_violations
     - flow.route_violations
     - routed logic, OpenROAD
     - 0
     - slow and fast corners of the flow
     - at most 0
     - 0
     - met
   * - extended_enob
     - model.extended_enob
     - model, block runs on the extracted DAC
     - 11.3
     - ff_hot, worst of 3
     - at least 11.5 bit
     - -0.199
     - missed (stretch)
   * - comparator_noise
     - comparator_noise.input_noise_uv
     - schematic
     - 135.1
     - ff_hot, worst of 3
     - at most 150 uV
     - 14.9
     - met (stretch)
   * - carry_fewest
     - extended_carry.fewest_inputs
     - extracted DAC, other blocks schematic
     - 2
     - tt
     - at least 1 inputs
     - 1
     - met
   * - carry_most
     - extended_carry.most_inputs
     - extracted DAC, other blocks schematic
     - 2
     - tt
     - at most 3 inputs
     - 1
     - met
   * - plate_peak
     - plate_voltages.max_v
     - extracted DAC, other blocks schematic
     - 1.863
     - ff_hot, worst of 3
     - at most 1.98 V
     - 0.117
     - met
   * - plate_low
     - plate_voltages.min_v
     - extracted DAC, other blocks schematic
     - -0.1113
     - ff_hot, worst of 3
     - at least -0.3 V
     - 0.189
     - met
   * - plate_above_supply
     - plate_voltages.above_supply_v
     - extracted DAC, other blocks schematic
     - 0.1558
     - ss_cold, worst of 3
     - at most 0.3 V
     - 0.144
     - met
   * - plate_above_low_supply
     - plate_voltages.above_supply_v
     - extracted DAC, other blocks schematic
     - 0.06592
     - ff_hot vdd=1.62
     - at most 0.3 V
     - 0.234
     - met
   * - input_range
     - dc_codes.full_scale_v
     - extracted DAC, other blocks schematic
     - 1.217
     - tt, worst of 3
     - at least 1.2 V
     - 0.0167
     - met
   * - lsb_node_low
     - dc_codes.lsb_min_v
     - extracted DAC, other blocks schematic
     - -0.06398
     - ss_cold, worst of 3
     - at least -0.1 V
     - 0.036
     - met
   * - lsb_node_high
     - dc_codes.lsb_max_v
     - extracted DAC, other blocks schematic
     - 1.218
     - tt, worst of 3
     - at most 1.3 V
     - 0.0821
     - met
   * - lsb_section_weight
     - dither_weights.lsb_section_ratio
     - extracted DAC, other blocks schematic
     - 0.9941
     - ff_hot, worst of 3
     - 0.99 to 1.01
     - 0.00415
     - met
   * - dac_settling
     - dither_weights.settle_ns
     - extracted DAC, other blocks schematic
     - 35.6
     - ss_cold, worst of 3
     - at most 300 ns
     - 264
     - met
   * - comparator_decision
     - comparator_delay.decision_ns
     - schematic
     - 17.5
     - ss_cold, worst of 3
     - at most 50 ns
     - 32.5
     - met
   * - comparator_decision_budget
     - comparator_delay.decision_ns
     - schematic
     - 17.5
     - ss_cold, worst of 3
     - at most 35 ns
     - 17.5
     - met
   * - analog_power_budget
     - power.analog_power_uw
     - extracted DAC, other blocks schematic
     - 2.45
     - tt
     - at most 2.5 uW
     - 0.0505
     - met
   * - comparator_input_cap
     - comparator_delay.input_cap_ff
     - schematic
     - 20.73
     - ff_hot, worst of 3
     - at most 30 fF
     - 9.27
     - met
   * - sampler_resistance
     - sampler_switch.ron_max_ohm
     - schematic
     - 37.65
     - ff_hot, worst of 3
     - at most 300 ohm
     - 262
     - met
   * - sampler_stress
     - sampler_switch.max_stress_v
     - schematic
     - 2.011
     - ff_hot, worst of 3
     - at most 1.98 V
     - -0.0309
     - missed
   * - sample_order
     - nonoverlap_timing.sample_gap_ns
     - schematic
     - 9.322
     - ff_hot, worst of 3
     - at least 2 ns
     - 7.32
     - met
   * - enable_order
     - nonoverlap_timing.enable_gap_ns
     - schematic
     - 9.32
     - ff_hot, worst of 3
     - at least 2 ns
     - 7.32
     - met
   * - release_order
     - nonoverlap_timing.release_gap_ns
     - schematic
     - 9.34
     - ff_hot, worst of 3
     - at least 2 ns
     - 7.34
     - met
   * - lsb_hold_drift
     - dither_weights.hold_drift_lsb
     - extracted DAC, other blocks schematic
     - 0.02051
     - ff_hot vdd=1.62, worst of 2
     - at most 0.0625 LSB
     - 0.042
     - met
   * - track_leak
     - track_leak.error_mv
     - extracted DAC, other blocks schematic
     - 0.0664
     - ff_hot vdd=1.62
     - at most 0.3 mV
     - 0.234
     - met
   * - lsb_coupling
     - dac_coupling.lsb_to_top_ff
     - extracted DAC, other blocks schematic
     - 0.00118
     - once, on the extraction
     - at most 0.03 fF
     - 0.0288
     - met
   * - quarter_typical
     - dither_weights.quarter_ratio
     - extracted DAC, other blocks schematic
     - 0.9999
     - tt
     - 0.65 to 1.35
     - 0.35
     - met
   * - threshold_spread
     - model.threshold_spread_lsb
     - model, block runs on the extracted DAC
     - 0.03156
     - ff_hot, worst of 3
     - at most 0.0625 LSB
     - 0.0309
     - met
   * - residue_agreement
     - model_agreement.residue_agreement_lsb
     - extracted DAC, other blocks schematic
     - 0.1131
     - ff_hot, worst of 3
     - at most 0.15 LSB
     - 0.0369
     - met
   * - model_sndr_two_samples
     - model.native_sndr_db
     - model, block runs on the extracted DAC
     - 60.6
     - ss_cold sample 2, worst of 2
     - at least 57 dB
     - 3.6
     - met

sampler_stress, a row of the project, is the one row missed.
Its devices rest at vdda - vssa, so at a 1.98 V supply any switching edge crosses the 1.98 V limit, and three attempts (doc/failures.rst) brought it from 2.022 V to 2.011 V.
The two stretch rows, extended_enob and comparator_noise, gate nothing.

Capacitor mismatch
------------------

The mismatch of the model rows is the kit's own draw of cap_mim_m3_1 in the continuous models that the sign-off simulates, 0.47 % um (0.16 % for the 3 um unit).
The older card under libs.ref gives 2.8 % um (0.93 % for the unit).
As a margin figure the model adds the difference of the two spreads to each weight in ten seeded draws, and the native SNDR is then 54.8 dB at tt (the worst of 13 model runs, each the worst of ten draws), where the same run reads 60.6 dB with the sign-off's models.

Linearity and spectra
---------------------

The model's full DNL and INL and the extended transfer come from every transition level, found by bisection on the model at each corner (doc/records.rst, `make records`).

.. image:: model_dnl_inl.png

.. image:: model_spectra.png

.. image:: model_extended_carry.png

Power
-----

At tt, 25 C, 1.8 V and 100 kS/s in native mode, from the power bench over three frames and the comparator's energy per decision.
The logic supply vddd is not included.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (uW)
     - From
   * - DAC reference charge
     - 0.93
     - power, vref
   * - comparator and SR latch
     - 1.05
     - comparator_delay, energy_pj = 1.05 times 10 decisions
   * - phase generator, samplers, DAC drivers and leakage
     - 0.47
     - power, vdda, less the comparator
   * - total analog
     - 2.45
     - power, analog_power_uw

The Walden figure of merit P / (2^ENOB fs) takes the analog power above and the model's ENOB at tt on nominal devices.
The power bench runs native mode, and an extended sample, four frames at the same clock, is taken at the same power without a run of its own.

.. list-table::
   :header-rows: 1

   * - Mode
     - ENOB (bit)
     - Rate (kS/s)
     - Figure of merit (fJ per step)
   * - native
     - 9.77
     - 100
     - 28.0
   * - extended
     - 11.86
     - 25
     - 26.4

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - From
   * - dac, both sides
     - 19,301
     - drawn, 276.8 um x 69.7 um
   * - sampler, 2 copies
     - 2,658
     - estimated from the schematic
   * - nonoverlap
     - 142
     - estimated from the schematic
   * - comparator
     - 813
     - estimated from the schematic
   * - sar_logic
     - 6,780
     - die of the routed flow
   * - total
     - 29,694
     -

The blocks that are not drawn are estimated from their schematics, each MOS device as (w + 1 um) x (l + 1 um) and each capacitor as (w + 1.5 um) x (l + 1.5 um), times three for wiring and spacing.

Corner crossings
----------------

The shortest bench of each block was run once outside CI at six crossings of the specification's ranges beyond the three sign-off corners (doc/crossings.rst, `make crossings`), on the drawn DAC as it was before its met2 sheet and top-plate bars, and not again since.
Every block works there, and the one row missed is sampler_stress at the three crossings with a 1.98 V supply.

Layout
------

.. image:: dac_layout.png

The DAC (layout/dac.py) holds an MSB array of 16 by 8 units on each side, common-centroid in its columns, inside a ring of dummy units, an LSB sub-array of 8 by 8 units with its own ring and the bridge, and a row of drivers below.
