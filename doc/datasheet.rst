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
While rst_n is low the sampler holds, the DAC holds code 512 and the sampler's bootstrap capacitors charge.
rst_n must be held low while vdda and vddd ramp up, and it may be released as soon as both are within their range.
The first track then starts at the next rising clock edge and lasts two clocks, one fewer than in later frames.
After reset the first done comes at the end of the first complete output sample, on the 13th rising clock edge after the release in native mode.
The rows first_sample and first_sample_low_supply hold that first sample within 1.5 LSB of the second, with vdda, vddd and vref ramped from 0 V in 1 us, rst_n released 1 ns after they arrive and the first rising edge 20 ns later.

Electrical characteristics
--------------------------

Written from `.ci/run` in a clean clone of commit df85882 on 8 cores with an empty HOME (2026-12-26, 86.2 minutes, exit 0), every analog cell extracted.
Each row shows the worst reading over its corners (tt: 1.8 V, 25 C; ss_cold: 1.62 V, -40 C, slow devices, high passives; ff_hot: 1.98 V, 125 C, fast devices, low passives), its mismatch samples and its extra supplies.
The margin is the distance inside the nearer limit in the row's unit.
Every analog leaf cell is drawn and extracted (capacitance only), and every transistor bench simulates the extracted cells it holds, so the Source column reads extracted for each of them.
The wires between the blocks, in the converter top and the parent comparator, are estimates.
The model rows come from the Python model, whose bit weights, comparator threshold and noise come from block runs of the extracted DAC and the extracted comparator core at the same corner and sample.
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
     - extracted
     - 0.0012
     - tt, worst of 3
     - at most 1.5 LSB
     - 1.5
     - met
   * - dither_half
     - dither_weights.half_ratio
     - extracted
     - 1.001
     - ff_hot sample 1, worst of 24
     - 0.65 to 1.35
     - 0.349
     - met
   * - dither_quarter
     - dither_weights.quarter_ratio
     - extracted
     - 0.9988
     - ff_hot sample 2, worst of 24
     - 0.65 to 1.35
     - 0.349
     - met
   * - dither_eighth
     - dither_weights.eighth_ratio
     - extracted
     - 1.002
     - ff_hot sample 5, worst of 24
     - 0.65 to 1.35
     - 0.348
     - met
   * - extended_step
     - extended_step.code_step
     - extracted
     - 3
     - tt
     - 2 to 4 LSB13
     - 1
     - met
   * - supply_ripple
     - supply_ripple.mean_shift_lsb
     - extracted
     - 0
     - tt, worst of 3
     - at most 0.5 LSB
     - 0.5
     - met
   * - analog_power
     - power.analog_power_uw
     - extracted
     - 2.787
     - tt
     - at most 8 uW
     - 5.21
     - met
   * - function_typical
     - extended_step.mode_agreement_lsb
     - extracted
     - 0
     - tt
     - at most 1 LSB
     - 1
     - met
   * - function_corners
     - extended_step.code_step
     - extracted
     - 3
     - tt, worst of 3
     - 2 to 4 LSB13
     - 1
     - met
   * - model_sndr
     - model.native_sndr_db
     - model, block runs extracted
     - 60.44
     - ss_cold sample 2, worst of 10
     - at least 57 dB
     - 3.44
     - met
   * - model_agreement
     - model_agreement.agreement_lsb
     - extracted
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
     - 0.1325
     - slow and fast corners of the flow
     - at least 0 ns
     - 0.133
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
     - model, block runs extracted
     - 11.27
     - ff_hot, worst of 3
     - at least 11.5 bit
     - -0.226
     - missed (stretch)
   * - comparator_noise
     - comparator_noise.input_noise_uv
     - extracted
     - 133.5
     - ff_hot, worst of 3
     - at most 150 uV
     - 16.5
     - met (stretch)
   * - carry_fewest
     - extended_carry.fewest_inputs
     - extracted
     - 2
     - tt
     - at least 1 inputs
     - 1
     - met
   * - carry_most
     - extended_carry.most_inputs
     - extracted
     - 2
     - tt
     - at most 3 inputs
     - 1
     - met
   * - first_sample
     - first_sample.first_error_lsb
     - extracted
     - 0
     - tt first_input=1.139286, worst of 6
     - at most 1.5 LSB
     - 1.5
     - met
   * - first_sample_low_supply
     - first_sample.first_error_lsb
     - extracted
     - 0
     - tt first_input=1.139286 vdd=1.62, worst of 2
     - at most 1.5 LSB
     - 1.5
     - met
   * - plate_peak
     - plate_voltages.max_v
     - extracted
     - 1.778
     - ff_hot, worst of 3
     - at most 1.98 V
     - 0.202
     - met
   * - plate_low
     - plate_voltages.min_v
     - extracted
     - -0.1254
     - ff_hot, worst of 3
     - at least -0.3 V
     - 0.175
     - met
   * - plate_above_supply
     - plate_voltages.above_supply_v
     - extracted
     - 0.09534
     - ss_cold, worst of 3
     - at most 0.3 V
     - 0.205
     - met
   * - plate_above_low_supply
     - plate_voltages.above_supply_v
     - extracted
     - 0.03133
     - ff_hot vdd=1.62
     - at most 0.3 V
     - 0.269
     - met
   * - input_range
     - dc_codes.full_scale_v
     - extracted
     - 1.217
     - tt, worst of 3
     - at least 1.2 V
     - 0.0167
     - met
   * - lsb_node_low
     - dc_codes.lsb_min_v
     - extracted
     - -0.06405
     - ss_cold, worst of 3
     - at least -0.1 V
     - 0.0359
     - met
   * - lsb_node_high
     - dc_codes.lsb_max_v
     - extracted
     - 1.226
     - ff_hot, worst of 3
     - at most 1.3 V
     - 0.0741
     - met
   * - lsb_section_weight
     - dither_weights.lsb_section_ratio
     - extracted
     - 0.9942
     - ff_hot, worst of 3
     - 0.99 to 1.01
     - 0.00415
     - met
   * - dac_settling
     - dither_weights.settle_ns
     - extracted
     - 38
     - ss_cold, worst of 3
     - at most 300 ns
     - 262
     - met
   * - comparator_decision
     - comparator_delay.decision_ns
     - extracted
     - 19.13
     - ss_cold, worst of 3
     - at most 50 ns
     - 30.9
     - met
   * - comparator_decision_budget
     - comparator_delay.decision_ns
     - extracted
     - 19.13
     - ss_cold, worst of 3
     - at most 35 ns
     - 15.9
     - met
   * - analog_power_budget
     - power.analog_power_uw
     - extracted
     - 2.787
     - tt
     - at most 2.5 uW
     - -0.287
     - missed
   * - comparator_input_cap
     - comparator_delay.input_cap_ff
     - extracted
     - 23.71
     - ff_hot, worst of 3
     - at most 30 fF
     - 6.29
     - met
   * - sampler_resistance
     - sampler_switch.ron_max_ohm
     - extracted
     - 38.73
     - ss_cold, worst of 3
     - at most 300 ohm
     - 261
     - met
   * - sampler_stress
     - sampler_switch.max_stress_v
     - extracted
     - 2.018
     - ff_hot, worst of 3
     - at most 1.98 V
     - -0.0381
     - missed
   * - sampler_boosted_stress
     - sampler_switch.boosted_stress_v
     - extracted
     - 2.002
     - ff_hot, worst of 3
     - at most 1.98 V
     - -0.0217
     - missed
   * - sample_order
     - nonoverlap_timing.sample_gap_ns
     - extracted
     - 12.51
     - ff_hot, worst of 3
     - at least 2 ns
     - 10.5
     - met
   * - enable_order
     - nonoverlap_timing.enable_gap_ns
     - extracted
     - 12.57
     - ff_hot, worst of 3
     - at least 2 ns
     - 10.6
     - met
   * - release_order
     - nonoverlap_timing.release_gap_ns
     - extracted
     - 12.63
     - ff_hot, worst of 3
     - at least 2 ns
     - 10.6
     - met
   * - lsb_hold_drift
     - dither_weights.hold_drift_lsb
     - extracted
     - 0.02025
     - ff_hot vdd=1.62, worst of 2
     - at most 0.0625 LSB
     - 0.0422
     - met
   * - track_leak
     - track_leak.error_mv
     - extracted
     - 0.06717
     - ff_hot vdd=1.62
     - at most 0.3 mV
     - 0.233
     - met
   * - lsb_coupling
     - dac_coupling.lsb_to_top_ff
     - extracted
     - 0.00118
     - once, on the extraction
     - at most 0.03 fF
     - 0.0288
     - met
   * - quarter_typical
     - dither_weights.quarter_ratio
     - extracted
     - 0.9999
     - tt
     - 0.65 to 1.35
     - 0.35
     - met
   * - threshold_spread
     - model.threshold_spread_lsb
     - model, block runs extracted
     - 0.02955
     - ff_hot, worst of 3
     - at most 0.0625 LSB
     - 0.033
     - met
   * - residue_agreement
     - model_agreement.residue_agreement_lsb
     - extracted
     - 0.117
     - ff_hot, worst of 3
     - at most 0.15 LSB
     - 0.033
     - met
   * - model_sndr_two_samples
     - model.native_sndr_db
     - model, block runs extracted
     - 60.44
     - ss_cold sample 2, worst of 2
     - at least 57 dB
     - 3.44
     - met

The rows missed are those of signoff/pending, each with its figure and cause.
sampler_stress and sampler_boosted_stress, rows of the project, carry three recorded attempts each and are out of reach: devices rest at vdda - vssa, so at a 1.98 V supply any switching edge crosses the 1.98 V limit.
The two stretch rows, extended_enob and comparator_noise, gate nothing.

Capacitor mismatch
------------------

The mismatch of the model rows is the kit's own draw of cap_mim_m3_1 in the continuous models that the sign-off simulates, 0.47 % um (0.16 % for the 3 um unit).
The older card under libs.ref gives 2.8 % um (0.93 % for the unit).
As a margin figure the model adds the difference of the two spreads to each weight in ten seeded draws, and the native SNDR is then 54.8 dB at ff_hot (the worst of 13 model runs, each the worst of ten draws), where the same run reads 60.2 dB with the sign-off's models.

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
     - 0.94
     - power, vref
   * - comparator and SR latch
     - 1.07
     - comparator_delay, energy_pj = 1.07 times 10 decisions
   * - phase generator, samplers, DAC drivers and leakage
     - 0.78
     - power, vdda, less the comparator
   * - total analog
     - 2.79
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
     - 31.9
   * - extended
     - 11.86
     - 25
     - 29.9

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - From
   * - dac
     - 23,403
     - drawn, 276.8 um x 84.6 um
   * - sampler, 2 copies
     - 3,753
     - drawn, 62.4 um x 30.1 um
   * - nonoverlap
     - 1,417
     - drawn, 128.6 um x 11.0 um
   * - comparator_strongarm
     - 649
     - drawn, 23.4 um x 27.7 um
   * - comparator_latch
     - 117
     - drawn, 18.4 um x 6.3 um
   * - sar_logic
     - 6,777
     - die of the routed flow
   * - total of the blocks
     - 36,116
     - before the core is assembled

Each block is given by the bounding box of its drawn cell, and the core is not yet assembled, so the total leaves out the wiring and spacing between the blocks.

Corner crossings
----------------

The shortest bench of each block was run once outside CI at six crossings of the specification's ranges beyond the three sign-off corners, on the extracted cells (doc/crossings.rst, `make crossings`).

Layout
------

.. image:: dac_layout.png

The DAC (layout/dac.py) holds an MSB array of 16 by 8 units on each side, common-centroid in its columns, inside a ring of dummy units, an LSB sub-array of 8 by 8 units with its own ring and the bridge, a row of drivers below and the pre-driver gates in two tiers under them.

.. image:: comparator_layout.png

The StrongARM core (layout/comparator.py) is mirror-symmetric about one axis, with the input pair as two interleaved islands and a dummy finger at each end. Its extracted systematic offset is within 0.03 mV at every corner.

.. image:: sampler_layout.png

The sampler (layout/sampler.py) holds the six switches and the bootstrap bottom in a deep n-well on vdda, beside the 15 um bootstrap capacitor.

.. image:: nonoverlap_layout.png

The phase generator (layout/nonoverlap.py) is one row of gates with its wiring in met3 tracks between the n and p devices.
