Mismatch studies
================

Two figures depend on matching that a nominal schematic cannot show, and each takes longer than CI allows at every corner.
They run at tt with fixed seeds, by ``make mismatch``, from studies/mismatch.toml, which adds two rows to the sign-off configuration.
The results are left in build/mismatch/spec.

Comparator offset
-----------------

comparator_delay finds the threshold of the comparator by bisection on its first decision and prints it as offset_mv.
Over 20 fixed-seed samples at tt the offset runs from -10.7 mV to +12.5 mV with a sigma of 6.44 mV.
The input pair went from three fingers a side to two when the kick was cured, and the area alone scales the 4.52 mV that three fingers read (schematic) to about 5.5 mV.
The offset is not trimmed and appears as raw offset in dc_codes.
The model's -1 dBFS sine leaves 70 mV of range for it, so the study row comparator_offset_sigma holds the sigma under 10 mV.
This figure comes from the extracted comparator cells at commit 40d5880 (``make mismatch``, which runs ``signoff sim studies/mismatch.toml comparator_delay supply_ripple --corner tt -j 4``).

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
     - 511 (four), 512 (four)
     - 0
     - 0
   * - 1
     - 509 (seven), 510 (one)
     - 0
     - 0
   * - 2
     - 513 (six), 514 (two)
     - 0
     - 0
   * - 3
     - 514 (four), 515 (four)
     - 0
     - 0
   * - 4
     - 512 (six), 513 (two)
     - 0
     - 0

No code moved under either ripple phase in any sample.
In every sample and the nominal run a code edge lies among the eight inputs, which are 1/8 LSB apart, so a shift of 1/8 LSB would have moved a code.
Every cell is extracted from its layout, and each sample took 950 s to 1,340 s of CPU for its three runs beside other simulations on 8 cores (the same ``make mismatch`` run).
