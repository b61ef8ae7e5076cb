Mismatch studies
================

Two figures depend on matching that a nominal schematic cannot show, and each takes longer than CI allows at every corner.
They run at tt with fixed seeds, by ``make mismatch``, from studies/mismatch.toml, which adds two rows to the sign-off configuration.
The results are left in build/mismatch/spec.

Comparator offset
-----------------

comparator_delay finds the threshold of the comparator by bisection on its first decision and prints it as offset_mv.
Over 20 fixed-seed samples at tt the offset runs from -7.5 mV to +8.0 mV with a sigma of 4.52 mV, against the 4.5 mV that the input pair was sized for.
The offset is not trimmed and appears as raw offset in dc_codes.
The model's -1 dBFS sine leaves 70 mV of range for it, so the study row comparator_offset_sigma holds the sigma under 10 mV.
This figure comes from the comparator schematic (``signoff sim studies/mismatch.toml comparator_delay --corner tt -j 3``, 2.7 minutes).

Supply ripple
-------------

A fully differential schematic rejects supply ripple by symmetry alone, so supply_ripple was run at tt over four fixed-seed samples as well.
The row supply_ripple_mismatch holds each sample to the limit of supply_ripple, 0.5 LSB.

.. list-table::
   :header-rows: 1

   * - Sample
     - Quiet codes of the eight inputs
     - Shift, phase 1
     - Shift, phase 2
   * - nominal
     - 511 (six), 512 (two)
     - 0
     - 0
   * - 1
     - 512 (six), 513 (two)
     - 0
     - 0
   * - 2
     - 507 (four), 508 (four)
     - 0
     - 0
   * - 3
     - 512 (eight)
     - 0
     - 0
   * - 4
     - 513 (one), 514 (seven)
     - 0
     - 0

No code moved under either ripple phase in any sample.
In samples 1, 2 and 4 and the nominal run a code edge lies among the eight inputs, which are 1/8 LSB apart, so a shift of 1/8 LSB would have moved a code.
Sample 3 has no edge among them, so it only bounds the shift by the distance from the inputs to the nearest edge.
The DAC is extracted from its layout and the other blocks are schematics (``signoff sim studies/mismatch.toml supply_ripple --corner tt -j 2``, 16 minutes with three ngspice runs a sample).
