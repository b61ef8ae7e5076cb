# lepdithersar

lepdithersar is a differential 10-bit, 100 kS/s successive-approximation ADC on SKY130 for the housekeeping channel of a power-management chip.
An extended mode adds three bits by a binary search over sub-LSB shifts of the capacitor DAC: one sample is held for four conversions, and the 13-bit code comes at 25 kS/s.
The input is sampled on the bottom plates of the DAC's six largest bits while the top plates are held at the reference, so the converted range (-1.219 V to +1.217 V) does not depend on the top-plate parasitics.

The analog blocks are hand-written SPICE on the kit's devices, the conversion logic is SystemVerilog run in every converter testbench through ngspice's d_cosim, and its outputs reach the analog blocks through sky130_fd_sc_hd buffers as transistors.

## Block diagram

```
 vinp -> [sampler p] -> bp9..bp4 --+                 +-> top_p --+
                                   +--> [dac] -------+           +-> [comparator] -> comp -> [sar_logic] -> code[12:0], done
 vinn -> [sampler n] -> bn9..bn4 --+   ^     ^       +-> top_n --+    StrongARM + SR  ^          ^  mode, rst_n, clk
                                       |     | vref                    clk_cmp        |          |
                                       |     +-- b9..b0, d2..d0, en <-- sc_hd buffers <-----------+
 clk ---------------------------> [nonoverlap] <-- track, convert <-- sc_hd buffers
                                   phi_t, phi_tb -> dac top and lsb resets
                                   phi_s, phi_sb -> samplers ; en -> dac ; clk_cmp -> comparator
```

| Block | Schematic | Layout | Contents |
|---|---|---|---|
| sampler | cells/sampler.spice | layout/sampler.py | bootstrapped NMOS switch, one per side, six switches on one boosted gate, in a deep n-well |
| nonoverlap | cells/nonoverlap.spice | layout/nonoverlap.py | reset, sample and driver-enable phases in order, comparator clock |
| dac | cells/dac.spice (written by cells/dac.py) | layout/dac.py | split array of 3 um cap_mim_m3_1 units, bridge, dither weights, bottom-plate drivers and their pre-driver gates, top and lsb resets; the pull-down gates of bits 9 to 4 run from vref |
| comparator_strongarm | cells/comparator.spice | layout/comparator.py | StrongARM latch with a tail pull-down in reset and kick cancellers on its inputs |
| comparator_latch | cells/comparator.spice | layout/comparator.py | output inverters, SR latch and output buffer |
| comparator | cells/comparator.spice | | the two leaves and the estimated wires between them, not drawn as a whole |
| sar_logic | rtl/sar_logic.sv | flow/run.py | 14-clock frames, SAR register, four-pass dither search, output register |
| top | cells/lepdithersar.spice | | the logic in d_cosim, the kit buffers and the analog core lepdithersar_core (the blocks and estimated wires between them); the testbench includes the leaf cells |

No block is a feedback amplifier and none is self-biased: the comparator is clocked, and every switch and driver is set by the phases or the logic, so no stability row applies.
The one node that must charge up from nothing is the sampler's bootstrap capacitor, which charges only in hold, and the logic holds the sampler in hold while rst_n is low.
first_sample is the start-up bench: the converter is powered up from 0 V, rst_n is released as the supplies arrive, and the first output sample must lie within 1.5 LSB of the second at every corner and with typical devices at 1.62 V (rows first_sample and first_sample_low_supply).
sampler_switch also ramps its supplies from 0 V, holds the sampler for three clocks before the first track, and prints the capacitor's charge at the start of every track phase.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | differential input, +-1.2 V at 0.9 V common mode |
| vref | in | 1.2 V reference, the charge source of the DAC |
| vdda, vssa | supply | analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | logic supply and its buffers, same range |
| clk | in | 1.4 MHz conversion clock |
| rst_n | in | asynchronous reset, active low |
| mode | in | 0 native 10-bit, 1 extended 13-bit, sampled at the first frame of each output sample |
| code[12:0] | out | offset binary, rising with vinp - vinn; the native code is in code[9:0] |
| done | out | high for one clock each time a result is registered |

The ideal transfer is code10 = floor(512 + vd/LSB) and code13 = floor(4096 + 8 vd/LSB), clipped, with vd = vinp - vinn and LSB = vref/504 = 2.381 mV.
The LSB is 1.6 % larger than 2 vref/1024 because the input is sampled on 126 of the DAC's 127.875 units, and the range is -1.219 V to +1.217 V.
There is no trim, so offset and gain are reported raw and the code errors are taken after an endpoint fit.

A frame is 14 clocks (10 us): three clocks of track, ten decisions on the falling clock edges, and one clock in which the result is registered.
In extended mode the first frame gives the native code N0, and three more frames on the same held sample apply dither shifts of 1/2, 1/4 and 1/8 LSB by a binary search, which gives code13 = 8 N0 + 4 b2 + 2 b3 + b4.
A shift raises the DAC side of the comparison, so a pass keeps its shift when its code does not fall below N0, and near negative full scale code13 saturates at 7.

## Results

doc/datasheet.rst holds every row of the specification and of the project with its worst reading, limit, margin and source, and the table below holds the same rows in short.
Both are written by `python3 -m lepdithersar.datasheet RUN "what the run was"` from the values and logs of one `signoff run` of signoff/lepdithersar.toml, and name that run.
Every transistor bench simulates the extracted cells (capacitance only), and the wires between the blocks are estimates.
The rows in signoff/pending are the ones not met, each with its figure and cause.

<!-- results table, written by python3 -m lepdithersar.datasheet -->
Written from `.ci/run` in a clean clone of commit df85882 on 8 cores with an empty HOME (2026-12-26, 86.2 minutes, exit 0), every analog cell extracted.

| Row | Worst | At | Limit | Status | Netlist |
|---|---|---|---|---|---|
| dc_linearity | 0.0012 | tt, worst of 3 | at most 1.5 LSB | met | extracted |
| dither_half | 1.001 | ff_hot sample 1, worst of 24 | 0.65 to 1.35 | met | extracted |
| dither_quarter | 0.9988 | ff_hot sample 2, worst of 24 | 0.65 to 1.35 | met | extracted |
| dither_eighth | 1.002 | ff_hot sample 5, worst of 24 | 0.65 to 1.35 | met | extracted |
| extended_step | 3 | tt | 2 to 4 LSB13 | met | extracted |
| supply_ripple | 0 | tt, worst of 3 | at most 0.5 LSB | met | extracted |
| analog_power | 2.787 | tt | at most 8 uW | met | extracted |
| function_typical | 0 | tt | at most 1 LSB | met | extracted |
| function_corners | 3 | tt, worst of 3 | 2 to 4 LSB13 | met | extracted |
| model_sndr | 60.44 | ss_cold sample 2, worst of 10 | at least 57 dB | met | model, block runs extracted |
| model_agreement | 0 | tt, worst of 3 | at most 1 LSB | met | extracted |
| logic_bench | 0 | once, in Icarus | at most 0 | met | RTL and netlist in Icarus |
| logic_reset | 0 | once, in Icarus | at most 0 | met | RTL and netlist in Icarus |
| flow_setup_slack | 54.59 | slow and fast corners of the flow | at least 0 ns | met | routed logic, OpenROAD |
| flow_hold_slack | 0.1325 | slow and fast corners of the flow | at least 0 ns | met | routed logic, OpenROAD |
| flow_violations | 0 | slow and fast corners of the flow | at most 0 | met | routed logic, OpenROAD |
| extended_enob | 11.27 | ff_hot, worst of 3 | at least 11.5 bit | missed (stretch) | model, block runs extracted |
| comparator_noise | 133.5 | ff_hot, worst of 3 | at most 150 uV | met (stretch) | extracted |
| carry_fewest | 2 | tt | at least 1 inputs | met | extracted |
| carry_most | 2 | tt | at most 3 inputs | met | extracted |
| first_sample | 0 | tt first_input=1.139286, worst of 6 | at most 1.5 LSB | met | extracted |
| first_sample_low_supply | 0 | tt first_input=1.139286 vdd=1.62, worst of 2 | at most 1.5 LSB | met | extracted |
| plate_peak | 1.778 | ff_hot, worst of 3 | at most 1.98 V | met | extracted |
| plate_low | -0.1254 | ff_hot, worst of 3 | at least -0.3 V | met | extracted |
| plate_above_supply | 0.09534 | ss_cold, worst of 3 | at most 0.3 V | met | extracted |
| plate_above_low_supply | 0.03133 | ff_hot vdd=1.62 | at most 0.3 V | met | extracted |
| input_range | 1.217 | tt, worst of 3 | at least 1.2 V | met | extracted |
| lsb_node_low | -0.06405 | ss_cold, worst of 3 | at least -0.1 V | met | extracted |
| lsb_node_high | 1.226 | ff_hot, worst of 3 | at most 1.3 V | met | extracted |
| lsb_section_weight | 0.9942 | ff_hot, worst of 3 | 0.99 to 1.01 | met | extracted |
| dac_settling | 38 | ss_cold, worst of 3 | at most 300 ns | met | extracted |
| comparator_decision | 19.13 | ss_cold, worst of 3 | at most 50 ns | met | extracted |
| comparator_decision_budget | 19.13 | ss_cold, worst of 3 | at most 35 ns | met | extracted |
| analog_power_budget | 2.787 | tt | at most 2.5 uW | missed | extracted |
| comparator_input_cap | 23.71 | ff_hot, worst of 3 | at most 30 fF | met | extracted |
| sampler_resistance | 38.73 | ss_cold, worst of 3 | at most 300 ohm | met | extracted |
| sampler_stress | 2.018 | ff_hot, worst of 3 | at most 1.98 V | missed | extracted |
| sampler_boosted_stress | 2.002 | ff_hot, worst of 3 | at most 1.98 V | missed | extracted |
| sample_order | 12.51 | ff_hot, worst of 3 | at least 2 ns | met | extracted |
| enable_order | 12.57 | ff_hot, worst of 3 | at least 2 ns | met | extracted |
| release_order | 12.63 | ff_hot, worst of 3 | at least 2 ns | met | extracted |
| lsb_hold_drift | 0.02025 | ff_hot vdd=1.62, worst of 2 | at most 0.0625 LSB | met | extracted |
| track_leak | 0.06717 | ff_hot vdd=1.62 | at most 0.3 mV | met | extracted |
| lsb_coupling | 0.00118 | once, on the extraction | at most 0.03 fF | met | extracted |
| quarter_typical | 0.9999 | tt | 0.65 to 1.35 | met | extracted |
| threshold_spread | 0.02955 | ff_hot, worst of 3 | at most 0.0625 LSB | met | model, block runs extracted |
| residue_agreement | 0.117 | ff_hot, worst of 3 | at most 0.15 LSB | met | extracted |
| model_sndr_two_samples | 60.44 | ss_cold sample 2, worst of 2 | at least 57 dB | met | model, block runs extracted |
<!-- end of the results table -->

In that run the three corners read threshold_spread 0.0084, 0.0147 and 0.0295 LSB at tt, ss_cold and ff_hot, extended_carry read 4092 4092 4093 4093 4094 4094 4095 4095 4096 4096 4097 4097 4098 4098 4099 4099 (two inputs in every code), and every dc_codes input read its ideal code at every corner.
The comparator decides a 20 uV input within 19.1 ns at ss_cold and takes 1.07 pJ a decision at tt, and its input capacitance is 23.7 fF at most.
The Walden figure of merit is 31.9 fJ per step in native mode and 29.9 fJ in extended mode, from the analog power at tt and the model's ENOB at tt (doc/datasheet.rst).
The planted faults are caught: the 1/4 LSB dither caps on the 1/8 LSB driver fail quarter_typical, a bridge of two units fails model_sndr_two_samples, a search that keeps a rejected shift fails logic_bench, and one unit's top plate on a bottom net fails lvs in signoff/dac.toml.
comparator_noise, a stretch row, read 89.0, 62.6 and 133.5 uV at tt, ss_cold and ff_hot.
first_sample read the second sample's code in the first (990 at +1.139 V, 33 at -1.139 V) at every corner and with typical devices at 1.62 V.

## Model

lepdithersar/model.py is the converter in equations, in units of the input LSB (vref/504).
A Converter holds the weight of each bit and dither weight, the comparator threshold, the comparator's input noise for one decision and the kT/C noise of the sample.
native() runs the SAR search as the logic does, dropping the trial bit when the DAC lies above the held input, and extended() runs the four passes with the dither search.
DNL and INL come from every transition level, found by bisection and taken after an endpoint fit.
SNDR comes from a coherent sine of 4096 samples at 2039 cycles, near Nyquist in each mode, at -1 dBFS of 1.2 V, and ENOB is (SNDR - 1.76 dB)/6.02 dB.

The model bench (`python3 -m lepdithersar.model_bench`) makes its own block runs at the sign-off's corner and mismatch sample, so capacitor mismatch is the kit's own draw.

| Parameter | Block run |
|---|---|
| bit and dither weights | benches/model_dac.spice: the DAC with its pre-drivers, samplers and comparator load samples mid-scale, then each bit and dither weight toggles alone between windows at code 512; a weight is its top-plate step over the input gain, which is half the summed step of the sampled bits 9 to 4 over vref |
| threshold | the top-plate difference of the same run at code 512, against the comparator's threshold from a 16-step bisection (benches/model_comparator.spice) |
| comparator noise | .noise of the comparator core frozen in its integration phase, in the same deck, an estimate |
| kT/C | 2kT/C of the sampled bottom plates and of the top plates, from the unit capacitance and the measured input gain |
| threshold of each decision position | the position runs (lepdithersar/position_runs.py, benches/positions.spice), on nominal devices only |

The continuous models that the sign-off simulates give cap_mim_m3_1 a mismatch of 0.47 % um (0.16 % for the 3 um unit), and the older card under libs.ref 2.8 % um.
The bench adds the difference of the two spreads to each weight in ten seeded draws and prints the worst native SNDR as native_sndr_older_card_db, a margin figure (54.8 dB at worst in the CI run of commit 8d7f2ef).
The model leaves out the sampler's distortion and reference settling.

The comparator's threshold is not the same for every decision, because the kick at the start of an evaluation depends on the DAC code.
In extended mode the sub-bin bits are decided by whichever decision resolves the transition next to N0, so a difference between decisions becomes DNL at the carries.
The position runs measure the threshold at nine decision positions (lepdithersar/positions.py).

| Position | Decision | Path to it |
|---|---|---|
| first_after_low, first_after_high | 1 of pass 1 | after a whole frame at -1.19 V or +1.19 V |
| first_dither | 1 of pass 2 | after pass 1 of the same sample, with the 1/2 LSB shift |
| second_up, second_down | 2 | after decision 1 kept or cleared its bit (256 LSB step up or down) |
| third_up, third_down | 3 | after a 128 LSB step up or down |
| last_kept, last_cleared | 10 | after decisions 2 to 9 all kept or all cleared their bit (codes 511 and 513) |

Each run is a block of the analog core (lepdithersar_core: both samplers driven through the input's source impedance, the DAC with its pre-drivers, the comparator and the phase generator, every cell extracted) with the logic's outputs as waveforms through the kit's buffers at the logic's own timing.
It starts with one clock of hold, so that the sampler's bootstrap capacitor charges as after any frame, and stops at the measured decision.
The search starts at the flip that the model predicts from its weights and comparator-alone threshold, steps out until the decision changes and bisects to 1/128 LSB.
The runs use KLU at reltol 5e-6, vntol 1e-8 and abstol 1e-14, because at the converter's reltol 5e-5 a decision within about 1 LSB of its threshold is decided by the solver (doc/failures.rst).
The model bench prints each position's comparator threshold (the top-plate difference at its flip, referred to the input) and their spread, threshold_spread_lsb, and the model adds each position's offset to the comparator-alone threshold of the decisions that it stands for.
The thresholds are fitted to c + sum of w_b s_b(D), where D is the position's trial code and s_b is +1 where the p-side plate of bit b is pulled up and -1 where it is pulled down, and the bench prints w_9, w_8, w_7 and w_6 (bits 6 to 1 are set or clear together at every trial code) with the largest residual.
Each run also integrates the top-plate difference, less its value before the comparator's clock edge, from that edge until the StrongARM outputs part by a tenth of the supply.
That kick area is printed for every position in mV ns, and for the decisions that resolve 511 (last_kept) and 512 (first_dither) in extended mode, with their difference.
Decisions 4 to 9 lie on a line in log2 of the DAC step between decisions 3 and 10 of the same direction (model.decision_offset).
The position runs cost more than the rest of the model bench together, so they run once a corner on nominal devices.
A mismatch sample does not measure its position offsets but assumes them at the threshold_spread limit, half of it either way, and takes each figure at its worst over the sign patterns.
The first decision of the first pass, the first decision of a dither pass, the decisions after a kept bit and those after a cleared bit each sit at +1/32 or -1/32 LSB, and the 14 patterns that do not give all four the same sign are each run through the model (model_bench.limit_patterns).
A sample prints the lowest SNDR and ENOB and the highest DNL and INL of the 14, and its other figures from the pattern with the first pass and the kept bits high.

model_agreement (`python3 -m lepdithersar.agreement`) runs the converter at the eight dc_codes inputs beside the same two block runs and prints the largest difference of the codes.
It also prints residue_agreement_lsb: the top-plate difference after the last decision, referred to the input with the DAC run's base and gain, against the model's held input less its DAC level at the decided code.
That figure checks the held input and the bit weights; a threshold shows only when a code flips, so the positions are checked instead by tests/test_agreement.py, in which the model with the positions measured before the comparator mend reads the recorded codes at the mid-scale carry.
`make records` runs the model at each corner and writes doc/records.rst with the full DNL and INL of 1023 transitions, the extended transfer of 8184 transitions, both spectra and their plots.
doc/records.rst and its plots were written by `make records` on the design of this commit (2026-12-25), with each corner's position offsets measured.
At ff_hot the model misses 160 extended codes at carries away from mid-scale, where decisions 4 to 9 take position offsets drawn on a line between decisions 3 and 10.
Those offsets spread 0.148 LSB there against 0.032 LSB for the comparator thresholds, and no converter run has checked them (doc/failures.rst, Open).

## Logic and flow

`python3 -m lepdithersar.logic` (`make logic`) writes 700 output samples from the model, with an ideal DAC and with one whose bits 9 and 8 and dither weights are off by the amounts the model once read on the drawn DAC.
tests/logic/sar_logic_tb.sv drives comp from the logic's own bits and dither through those weights, as the comparator would decide at each falling edge, and checks every code and every done pulse, and that track stays low in every reset.
The samples cover both modes, every dither fraction, both ends of the range, 19 carries, mode changes and resets in mid-frame, on the RTL and on a Yosys netlist of sky130_fd_sc_hd cells simulated with the kit's Verilog models.
tests/logic/sar_logic_reset_tb.sv counts every output bit that is X or Z from the release of reset through the first frame, in both modes.

flow/run.py (`make flow`) runs the stock OpenROAD flow of rtl/sar_logic.sv on sky130hd with the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) libraries, a 5 % derate and a hold margin of 0.1 ns, and reads the worst slack of each corner from its final report.
The constraints are in flow/constraint.sdc: comp is read half a period after the comparator's falling-edge decision, and the DAC bits must settle 300 ns before the next decision.
The flow's own LVS is not used, because its make lvs fails as installed.

## Layout

Every analog leaf cell is drawn by a short gdstk script of its own in layout/, which reads the devices of the cell's schematic and writes build/layout/CELL.gds (not committed).
The scripts draw the devices, contacts and straight wires themselves, with no router and no generator library, and share the layers, the snapping, the contact rows and the device shapes through layout/kit.py.
`make layout` draws them all, and `$PYTHON_EXE layout/plot.py GDS PNG [WIDTH]` makes the pictures in doc/.

| Cell | Size (um) | Drawn as |
|---|---|---|
| dac | 276.8 x 84.6 | each side an MSB array of 16 by 8 units, common-centroid in its columns, and an LSB array of 8 by 8 units with the bridge beside it, each in a ring of dummy units; the drivers in a row under the arrays, and the pre-driver gates in two tiers under them (vdda gates above, the vref NORs below) with a met1 channel of the buffered bits and en |
| comparator_strongarm | 23.4 x 27.7 | mirror-symmetric about one axis: the input pair as two interleaved islands (ABAB) with a dummy finger at each end, the tail and its pull-down on the axis, xp and xn, outp and outn and the integration caps as mirror images, clk equally far from inp and inn |
| comparator_latch | 18.4 x 6.3 | mirrored about its middle, the output inverters at the ends and the output buffer on the axis, so that outp and outn see equal loads |
| sampler | 62.4 x 30.1 | the six switches with their vin side common, in a deep n-well on vdda with its guard ring, the bootstrap capacitor beside them, the top and vdda n-wells apart, one met2 channel between the device rows |
| nonoverlap | 128.6 x 11.0 | one slot a gate, n devices below and p devices above a channel of met3 tracks, phi_s and phi_sb on tracks of equal length |

In the DAC no top_x wire crosses an LSB-section bottom net.
The bottom-plate tracks run up the columns in met1 under a vssa met2 sheet that is cut only around each unit's via pad, and the top-plate mesh has a met4 bar down every gap between columns, beside the ring too.
Every unit then carries the same fringe to its top plate, 1.198 fF to 1.206 fF, and the model reads every bit weight within 0.02 LSB of its ideal (doc/failures.rst has the two layouts before).

![DAC layout](doc/dac_layout.png)

![Comparator core](doc/comparator_layout.png) ![Sampler](doc/sampler_layout.png)

![Phase generator](doc/nonoverlap_layout.png)

Each drawn cell has a configuration of kind analog that judges it alone: DRC in KLayout and in Magic, LVS in netgen, a C-only extraction and one row on the extracted cell at the three corners.

| Configuration | Cells | Row |
|---|---|---|
| signoff/dac.toml | dac | dither_eighth within 0.65 to 1.35, 8 fixed-seed samples a corner |
| signoff/comparator.toml | comparator_strongarm, comparator_latch | comparator_offset, the systematic offset without mismatch, within +-0.3 mV |
| signoff/sampler.toml | sampler | sampler_ron at most 300 ohm |
| signoff/nonoverlap.toml | nonoverlap | sample_gap at least 2 ns |

signoff/lepdithersar.toml carries the layout key of every drawn cell, so every converter testbench, the model's block runs, the position runs and model_agreement simulate the extracted core.
The wires between the blocks, in cells/lepdithersar.spice and the parent comparator, stay estimates.
The comparator is two leaf cells under a hierarchical parent, because the model's threshold run and comparator_noise freeze the StrongARM core alone for .noise, and the sign-off writes a drawn cell as one flat subcircuit.
The command benches write the parent into their decks (lepdithersar.spice.parent_cells), since the sign-off's netlist holds only the leaves.

## Verification

| Bench | Circuit | Shows | Corners | Length |
|---|---|---|---|---|
| dc_codes | converter, native | eight DC inputs at code centres, endpoint fit, lsb node range | all | 9.5 frames |
| extended_step | converter, both modes | 13-bit step for inputs 3/8 LSB apart, agreement of the modes | all | 11.6 frames |
| extended_carry | converter, extended, command bench | fewest and most of sixteen inputs 1/16 LSB apart held by any code across the mid-scale carry | tt | four runs of 17 frames, one after another |
| supply_ripple | converter, native, command bench | mean shift of eight mid-scale codes under 50 mV of ripple, two phases | all | three runs of 9.5 frames, one after another |
| first_sample | converter, native | first output sample after power-up against the second, inputs near both ends of the range | all, and tt at 1.62 V | 2.1 frames, one run an input |
| plate_voltages | converter, native | peak and lowest plate voltages with full-scale steps in alternate frames | all, and ff_hot at 1.62 V | 4 frames |
| power | converter, native | analog power from vdda and vref over three frames | tt | 4 frames |
| dither_weights | dac with its next stages | dither ratios, lsb_section_ratio, b9 settling, hold drift | all, 8 samples, and ff_hot at 1.62 V | 46 us |
| track_leak | dac, samplers, phases | sampled error at the top of the range | ff_hot at 1.62 V | 9 us |
| dac_coupling | extracted dac, command bench | LSB-section bottom nets to top_x | once | extraction |
| comparator_delay | comparator | decision time, offset, kickback, input capacitance | all | short |
| comparator_noise | comparator | input noise, an estimate from .noise | all | short |
| sampler_switch | sampler, phases | on-resistance, terminal stress, bootstrap start | all | 45 us |
| nonoverlap_timing | phase generator | phase gaps | all | short |
| model | command bench: dac and comparator block runs, the position runs, then the model | native SNDR, extended ENOB, DNL, INL, offset, the older card's margin, threshold_spread | all, and 10 samples at ss_cold | two block runs, then about 55 position runs of 5 to 20 clocks, one after another |
| model_agreement | command bench: converter, native, beside the model's block runs | native codes of model and transistors at the dc_codes inputs, residue after the last decision | all | 9.5 frames |
| logic | command bench: Icarus, RTL and netlist | failures of the self-checking bench, unknown outputs after reset | once | seconds |
| flow | command bench: stock OpenROAD flow of the logic | setup and hold slack at slow and fast, routing and antenna violations, die area | once | 2 minutes |

The nets that show a conversion are xadc.top_p and xadc.top_n (the comparator inputs), xadc.xcore.xdac.lsb_p and xadc.xcore.xdac.lsb_n (the LSB-section nodes), xadc.b9 to xadc.b0 (the DAC code) and v(code), the output code read as one voltage.

Studies run outside CI and are recorded with their commands.
doc/crossings.rst holds the block benches at six crossings outside the sign-off corners (`make crossings`), and doc/mismatch.rst the comparator offset over 20 samples (6.44 mV sigma) and supply_ripple over 4 samples at tt (`make mismatch`), both run on the extracted core at commit 40d5880.
At the crossings every row is met but sampler_stress, at the three crossings with a 1.98 V supply (2.018 V to 2.039 V), and under mismatch no code moved under either ripple phase.
studies/kick_charge.toml runs studies/kick_charge.sp, the charge that the comparator draws from ideal inputs between its clock edge and the parting of its outputs, at three common modes and after balanced and full-scale decisions (`signoff sim studies/kick_charge.toml kick_charge --corner tt`).
`signoff sim signoff/dac.toml driver_resistance --corner tt` prints the on-resistance of the pull-up and pull-down of bits 9 to 4 at both supply ends, on the extracted DAC with its own pre-drivers.
studies/fixture_settings.py runs converter benches with other solver settings of the converter fixture, each in a copy of the tree, and prints their codes against a reference and their CPU; its runs are recorded in doc/failures.rst.

## Simulation time

Every ngspice run prints its own CPU time (benches/cputime.sh at the end of each .control block), and every command bench the CPU time of itself and its runs, because the sign-off records only wall time.
`python3 -m lepdithersar.cputime build/signoff/lepdithersar` sums them bench by bench and fault by fault, with the position runs on a line of their own, and .ci/run prints that table, the CPU and wall time of each configuration and its own CPU time at the end.

### Frame time

`python3 studies/frame_time.py OUT` runs dc_codes at tt in two copies of the tree side by side, one with every cell extracted and one with the DAC alone extracted.
At commit 40d5880, on 8 cores beside other simulations, the eight codes were the same (12 155 298 441 584 727 870 1013), and a frame took 51.2 s of CPU with every cell extracted against 37.3 s with the DAC alone (466 s and 339 s for the bench's 9.1 frames).
A position run (first_after_low at tt) took 1.5 times the CPU with the extracted sampler as with its schematic, for the same 9,241 time points and 33,308 iterations, and the extra time was in the matrix load (46 s against 28 s, ngspice's rusage).
The converter fixture and the position runs carry `.options rshunt=1e14`, without which klu fails to converge with the extracted sampler (doc/failures.rst).

### CI time

`.ci/run` in a clean clone of commit df85882 on 8 cores (an empty HOME, 2026-12-26, nothing else running) exited 0 after 86.2 minutes and 25,793 s of CPU (user and system time of .ci/run and its children), over the 30 minutes and 12,400 s it aims at, so both stand in signoff/pending.
The four analog configurations ran side by side, two jobs each, in 6.8 minutes, and each gave SIGNOFF PASS; signoff/lepdithersar.toml gave SIGNOFF OPEN with the three rows of signoff/pending, in 79.1 minutes with five jobs and extended_carry's four runs side by side.

| Configuration | CPU (s) | Wall (s) |
|---|---|---|
| signoff/comparator.toml | 77 | 48 |
| signoff/dac.toml | 792 | 409 |
| signoff/nonoverlap.toml | 68 | 40 |
| signoff/sampler.toml | 95 | 61 |
| signoff/lepdithersar.toml | 24,746 | 4,747 |

The simulations of signoff/lepdithersar.toml were spent so (.ci/run's own table from that run, with its smallest lines merged):

| Bench | Where | Runs | CPU (s) | Share |
|---|---|---|---|---|
| supply_ripple (three runs a corner) | 3 corners | 3 | 5,437 | 22.0 % |
| model position runs | 3 corners | 125 | 5,095 | 20.6 % |
| extended_carry (four runs) | tt | 1 | 3,548 | 14.4 % |
| extended_step | 3 corners | 3 | 2,123 | 8.6 % |
| model_agreement (block runs and one converter run a corner) | 3 corners | 3 | 1,930 | 7.8 % |
| dc_codes | 3 corners | 3 | 1,868 | 7.6 % |
| dither_weights | 3 corners, 24 samples, 2 settings | 29 | 1,129 | 4.6 % |
| first_sample (two inputs) | 3 corners, tt at 1.62 V | 8 | 1,028 | 4.2 % |
| model (block runs and the model) | 3 corners, 10 samples | 13 | 937 | 3.8 % |
| plate_voltages | 3 corners, ff_hot at 1.62 V | 4 | 861 | 3.5 % |
| power | tt | 1 | 234 | 0.9 % |
| flow | | 1 | 130 | 0.5 % |
| sampler_switch, comparator_delay, track_leak, nonoverlap_timing, logic, comparator_noise, dac_coupling | | 15 | 218 | 0.9 % |
| faults: bridge_of_two_units (model, 2 samples), dither_quarter_on_eighth_driver (dither_weights, tt), search_keeps_shift (logic) | | 4 | 147 | 0.6 % |
| all simulations | | | 24,685 | 100 % |

Every bench that the run of commit 8d7f2ef also ran took 1.14 to 1.61 times its CPU there (17,609 s in simulations then, 23,657 s now without first_sample).
The reset change in between does not explain it: dc_codes at tt, run side by side on the otherwise idle machine from the trees before and after it, took 415 s and 420 s of ngspice CPU with the same codes, against 596 s inside this CI run.
Against the clean-clone run of commit 53a8bb1 on two cores (9,184 s in simulations, the DAC alone extracted), the converter runs and the position runs take about twice the CPU or more: 1.37 and 1.5 times from the extracted cells, and the rest because five to eight simulations shared the machine (dc_codes at tt once took 478 s beside eleven others and 204 s beside one).
The run was not repeated on two cores.
The sign-off started extended_carry 46 minutes into its run, so the three cores that .ci/run holds for the carry's side-by-side runs stood idle until then, and it ended with the model's position runs, which go one after another.

The converter testbenches use KLU at reltol 5e-5, which gave every code of the sparse solver at reltol 1e-5 in dc_codes, extended_step and all three supply_ripple runs, and read every input of a reference run of extended_carry at ten times tighter tolerance at tt and ff_hot on the cured comparator, while reltol 1e-4 read 10 of 16 inputs off it (doc/failures.rst).
The position runs use reltol 5e-6, vntol 1e-8 and abstol 1e-14, because a decision close to its threshold is decided by the solver at reltol 5e-5.
The DAC block runs use KLU at reltol 3e-5, vntol 1e-7 and chgtol 1e-16, and nonoverlap_timing a largest step of 0.25 ns, which reads the phase gaps within 0.15 ns of a step of 0.05 ns.

## Use

The converter at typical, one DC-code run and one extended-mode run, with every cell drawn and extracted first:

    make typical

It prints every figure and row, and leaves the table in build/typical/spec/table.md, every value in build/typical/spec/values.csv, and each run's deck and log in build/typical/spec/BENCH/CORNER.
In the clean clone of commit 8d7f2ef, after its CI run and with nothing else running on 8 cores, it exited 0 in 6.5 minutes and 730 s of CPU, the layouts already drawn by that run.

One converter frame at tt on the extracted core with every node saved, for debugging:

    make debug

The waveforms land in build/debug/spec/debug_frame/tt/debug_frame.raw (ngspice raw format, about 150 MB), beside the deck and its log.
It ran in 128 s (120 s of ngspice CPU, two frames) on the drawn core at commit b217082, beside six other simulations on 8 cores.

The tests of the measurement code, which CI runs:

    make test

Both commands install the Python packages they need (pytest, gdstk and numpy, from the package registry).

    make logic      # logic bench and reset test, results in build/logic
    make flow       # OpenROAD flow of the logic, results in build/flow
    make records    # the model at each corner: doc/records.rst and its plots (installs matplotlib)

doc/datasheet.rst is written from a sign-off run, for example after `make signoff`, by

    python3 -m lepdithersar.datasheet build/signoff/lepdithersar "what the run was"

from the template doc/datasheet.in.rst.
`make layout` draws every cell, `make crossings` and `make mismatch` run the two studies, and `make signoff` runs the sign-off of the converter.
A single bench runs with `signoff sim signoff/lepdithersar.toml BENCH --corner tt`, and first_sample takes its input from its rows, so by hand it needs `--at first_input=1.139286,-1.139286`.

The project needs `signoff`, the sign-off command installed with the design tools, besides ngspice with XSPICE, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with pip, and KLayout's Python ($PYTHON_EXE) for the layout plot.
`signoff run signoff/lepdithersar.toml` runs every bench at the corners of the specification and holds each figure to its limit.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item still failing is listed in signoff/pending.
