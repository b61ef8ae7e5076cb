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
The run took 4 minutes on three cores beside other simulations.
The target ends in SIGNOFF FAIL while sampler_stress is missed, as below.

Results
-------

Every figure comes from nominal devices without mismatch.
Every cell is its extracted layout (capacitance only), the DAC with its pre-driver gates, the sampler, the phase generator and the two comparator cells.
The sign-off of kind models labels its rows "on the schematic" and its values.csv "schematic" even so, while the netlists it simulates (cells.spice in each run's folder) hold the extracted cells.
All figures below come from one run of ``make crossings`` on the drawn core at commit 40d5880.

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
     - 62.4
     - 48.6
     - 23.1
     - 29.5
     - 40.4
     - 37.1
     - met
   * - sampler_switch
     - max_stress_v
     - 1.98 V max
     - 1.664
     - 1.653
     - 2.026
     - 2.039
     - 1.666
     - 2.018
     - missed at ff_cold_high, ss_cold_high, ff_hot_rc_high
   * - nonoverlap_timing
     - sample_gap_ns
     - 2 ns min
     - 25.2
     - 19.4
     - 10.81
     - 13.42
     - 25.7
     - 12.51
     - met
   * - nonoverlap_timing
     - enable_gap_ns
     - 2 ns min
     - 25.0
     - 19.2
     - 10.31
     - 13.12
     - 24.8
     - 12.57
     - met
   * - nonoverlap_timing
     - release_gap_ns
     - 2 ns min
     - 25.0
     - 19.2
     - 10.54
     - 13.21
     - 24.9
     - 12.63
     - met
   * - comparator_delay
     - decision_ns
     - 50 ns max
     - 22.8
     - 12.2
     - 7.88
     - 15.2
     - 15.8
     - 12.2
     - met
   * - comparator_delay
     - input_cap_ff
     - 30 fF max
     - 23.1
     - 23.7
     - 24.1
     - 23.5
     - 23.5
     - 23.7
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
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - met
   * - dither_weights
     - quarter_ratio
     - 0.65 to 1.35
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - met
   * - dither_weights
     - eighth_ratio
     - 0.65 to 1.35
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - met
   * - dither_weights
     - lsb_section_ratio
     - 0.99 to 1.01
     - 1.0035
     - 0.9941
     - 0.9942
     - 1.0035
     - 0.9941
     - 1.0035
     - met
   * - dither_weights
     - settle_ns
     - 300 ns max
     - 41.9
     - 24.8
     - 19.4
     - 40.5
     - 30.6
     - 29.3
     - met
   * - track_leak
     - error_mv
     - 0.3 mV max
     - 0.002
     - 0.067
     - 0.000
     - 0.000
     - 0.000
     - 0.002
     - met

Sampler stress at 1.98 V
------------------------

sampler_stress is also missed at ff_hot (2.017 V on the extracted sampler), and the same mechanism sets the three missed crossings, all at a 1.98 V supply.
The limit equals the highest supply, and several sampler devices rest with their terminals on vdda and vssa: the starved inverter of the release node, the bottom resets, the clamp, the pass device, the guard and the bootstrap capacitor, which is charged to vdda.
Each of these sits exactly at the limit when the circuit is quiet, so the row can be met only if no node ever moves past a rail.
Every phase edge moves some node 10 mV to 40 mV past a rail.
A few hundred picoseconds later the switches close onto plates left at 0 V, and the bottom node follows the input pin 19 mV below vssa.
The 1 ohm supply resistors of the testbench alone move vdda against vssa to 1.9803 V during the edges.
The six switches see at most 1.85 V, and the pass device and the guard rest at vdda - vssa like the others (sampler_boosted_stress in signoff/lepdithersar.toml).
At 1.62 V the largest stress is 1.666 V.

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
