Corner crossings
================

The three sign-off corners pair slow transistors with the low supply, cold and high passives, and fast transistors with the high supply, heat and low passives.
The specification's ranges allow other pairings, so the shortest bench of each block was run once at six crossings outside those corners.
These runs are not part of CI, which runs only the configurations in signoff/.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98 V
     - 125 C
     - high

The first four are the sign-off corners ss_cold and ff_hot with the other end of the temperature or supply range.
The last two keep the transistor corner and swap the passives.
The crossings are defined in crossings/crossings.toml, which takes the cells and benches of signoff/lepdithersar.toml and holds each figure to the same limit as the sign-off rows.
The reference is 1.2 V throughout.

Running
-------

::

    make crossings

This runs ``signoff run crossings/crossings.toml -j 3 --out build/crossings`` and leaves the table in build/crossings/spec/table.md and every value in build/crossings/spec/values.csv.
The run takes about 7 minutes on three cores.
The target ends in SIGNOFF FAIL while sampler_stress is missed, as below.

Results
-------

Every figure comes from nominal devices without mismatch.
The DAC is its extracted layout (build/layout/dac.gds, capacitance only), and the sampler, phase generator and comparator are schematics with estimated wire loads.
All figures below come from one run of ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_cold_high
     - ss_cold_rc_low
     - ff_hot_rc_high
     - Result
   * - sampler_switch
     - ron_max_ohm
     - 300 ohm max
     - 50.9
     - 46.6
     - 18.0
     - 25.7
     - 34.1
     - 36.8
     - met
   * - sampler_switch
     - max_stress_v
     - 1.98 V max
     - 1.651
     - 1.665
     - 2.014
     - 2.017
     - 1.643
     - 2.010
     - missed at every 1.98 V crossing
   * - nonoverlap_timing
     - sample_gap_ns
     - 2 ns min
     - 18.4
     - 14.3
     - 7.96
     - 9.90
     - 18.4
     - 9.18
     - met
   * - nonoverlap_timing
     - enable_gap_ns
     - 2 ns min
     - 18.4
     - 14.3
     - 7.80
     - 9.69
     - 18.0
     - 9.31
     - met
   * - nonoverlap_timing
     - release_gap_ns
     - 2 ns min
     - 18.7
     - 14.5
     - 7.97
     - 9.91
     - 18.4
     - 9.48
     - met
   * - comparator_delay
     - decision_ns
     - 50 ns max
     - 21.0
     - 11.2
     - 7.01
     - 13.6
     - 13.9
     - 11.4
     - met
   * - comparator_delay
     - input_cap_ff
     - 30 fF max
     - 27.0
     - 28.0
     - 28.4
     - 27.5
     - 27.5
     - 28.0
     - met
   * - comparator_delay
     - wrong_decisions
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - met
   * - dither_weights
     - half_ratio
     - 0.65 to 1.35
     - 1.002
     - 1.003
     - 1.003
     - 1.002
     - 1.003
     - 1.002
     - met
   * - dither_weights
     - quarter_ratio
     - 0.65 to 1.35
     - 1.003
     - 1.005
     - 1.005
     - 1.003
     - 1.005
     - 1.003
     - met
   * - dither_weights
     - eighth_ratio
     - 0.65 to 1.35
     - 1.011
     - 1.015
     - 1.015
     - 1.011
     - 1.015
     - 1.011
     - met
   * - dither_weights
     - lsb_section_ratio
     - 0.99 to 1.01
     - 1.0037
     - 0.9954
     - 0.9954
     - 1.0037
     - 0.9953
     - 1.0038
     - met
   * - dither_weights
     - settle_ns
     - 300 ns max
     - 47.7
     - 40.5
     - 13.6
     - 43.4
     - 30.7
     - 23.6
     - met
   * - track_leak
     - error_mv
     - 0.3 mV max
     - 0.001
     - 0.038
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - met

Sampler stress at 1.98 V
------------------------

sampler_stress is also missed at ff_hot (2.011 V), and the same mechanism sets the three missed crossings, all at a 1.98 V supply.
The limit equals the highest supply, and several sampler devices rest with their terminals on vdda and vssa: the starved inverter of the release node, the bottom resets, the clamp, and the bootstrap capacitor, which is charged to vdda.
Each of these sits exactly at the limit when the circuit is quiet, so the row can be met only if no node ever moves past a rail.
Every phase edge moves some node 10 mV to 40 mV past a rail.
The largest excursion is at the start of track, when the rising gate couples the control node 42 mV above vdda before the kick pulls it down, so control stands 2.011 V above the bottom node at ff_hot.
A few hundred picoseconds later the switches close onto plates left at 0 V, and the bottom node follows the input pin 19 mV below vssa.
The 1 ohm supply resistors of the testbench alone move vdda against vssa to 1.9803 V during the edges.
The devices at the boosted voltage see at most 1.87 V.
At 1.62 V the largest stress is 1.665 V.

Track leak
----------

At ff_hot_low the off pull-ups of bits 9 to 4 conducted from their bottom plates into vref during track, when a plate tracked an input of 1.5 V and the gate and well sat at vdda, only 0.12 V higher.
The track_leak testbench holds the DAC with both samplers and the comparator, driven by the phase generator as in the converter, and reads the sampled bottom plates against the input source 5 ns before the end of track at the top of the range.
With pfet_01v8_lvt at l = 0.35 um, vref took 0.32 uA from the plates at ff_hot_low, and the sampled input was 0.340 mV (0.14 LSB) low on the schematic DAC.
This current is channel conduction through short-channel threshold roll-off and not junction leakage, because the well currents of the pull-ups and the currents of the pull-downs were below 0.2 nA.
The minimum-width pull-ups of bits 6 to 4 each leaked 39 nA, nearly as much as the 1 um pull-up of bit 7.
At l = 0.5 um a pull-up leaks 5 to 15 times less at ff_hot_low and drives 1.6 to 1.8 times less at ss_cold, so the tristate pull-ups now use l = 0.5 um at the same widths.
pfet_01v8 was rejected because its overdrive from vref at ss_cold is only about 0.25 V, so on the schematic it needed six times the width to settle b9 in 141 ns.
The sampled error is now 0.038 mV at ff_hot_low on both the schematic and the extracted DAC, and the project row track_leak in signoff/lepdithersar.toml holds it to 0.3 mV (1/8 LSB) at ff_hot with a 1.62 V supply.
At ss_cold b9 now settles in 33.4 ns on the schematic, against 23.4 ns before, and in 40.3 ns on the extracted DAC.
