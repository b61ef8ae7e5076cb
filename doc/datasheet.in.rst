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

{run}
Each row shows the worst reading over its corners (tt: 1.8 V, 25 C; ss_cold: 1.62 V, -40 C, slow devices, high passives; ff_hot: 1.98 V, 125 C, fast devices, low passives), its mismatch samples and its extra supplies.
The margin is the distance inside the nearer limit in the row's unit.
Every analog leaf cell is drawn and extracted (capacitance only), and every transistor bench simulates the extracted cells it holds, so the Source column reads extracted for each of them.
The wires between the blocks, in the converter top and the parent comparator, are estimates.
The model rows come from the Python model, whose bit weights, comparator threshold and noise come from block runs of the extracted DAC and the extracted comparator core at the same corner and sample.
Comparator noise is an estimate from .noise, since ngspice has no periodic noise analysis.

{figures}

The rows missed are those of signoff/pending, each with its figure and cause.
sampler_stress and sampler_boosted_stress, rows of the project, carry three recorded attempts each and are out of reach: devices rest at vdda - vssa, so at a 1.98 V supply any switching edge crosses the 1.98 V limit.
The two stretch rows, extended_enob and comparator_noise, gate nothing.

Capacitor mismatch
------------------

The mismatch of the model rows is the kit's own draw of cap_mim_m3_1 in the continuous models that the sign-off simulates, 0.47 % um (0.16 % for the 3 um unit).
The older card under libs.ref gives 2.8 % um (0.93 % for the unit).
As a margin figure the model adds the difference of the two spreads to each weight in ten seeded draws, and the native SNDR is then {older_card}.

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

{power}

The Walden figure of merit P / (2^ENOB fs) takes the analog power above and the model's ENOB at tt on nominal devices.
The power bench runs native mode, and an extended sample, four frames at the same clock, is taken at the same power without a run of its own.

{walden}

Area
----

{area}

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
