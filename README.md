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
                                       |     +-- [dac_logic] <-- b9..b0, d2..d0 <-- sc_hd buffers <---+
 clk ---------------------------> [nonoverlap] <-- track, convert <-- sc_hd buffers
                                   phi_t, phi_tb -> dac top and lsb resets
                                   phi_s, phi_sb -> samplers ; en -> dac_logic ; clk_cmp -> comparator
```

| Block | File | Contents |
|---|---|---|
| sampler | cells/sampler.spice | bootstrapped NMOS switch, one per side, six switches on one boosted gate |
| nonoverlap | cells/nonoverlap.spice | reset, sample and driver-enable phases in order, comparator clock |
| dac | cells/dac.spice (written by cells/dac.py), drawn by layout/dac.py | split array of 3 um cap_mim_m3_1 units, bridge, dither weights, bottom-plate drivers, top and lsb resets |
| dac_logic | cells/dac.spice (written by cells/dac.py) | pre-driver gates of the DAC drivers, schematic |
| comparator | cells/comparator.spice | StrongARM latch with an SR latch |
| sar_logic | rtl/sar_logic.sv | 14-clock frames, SAR register, four-pass dither search, output register |
| top | cells/lepdithersar.spice | the blocks, the logic in d_cosim and the kit buffers; the testbench includes the leaf cells |

No block is a feedback amplifier and none is self-biased: the comparator is clocked, and every switch and driver is set by the phases or the logic.
So no stability or start-up row applies.
The one block that must charge up from nothing is the bootstrap capacitor of the sampler, and sampler_switch ramps the supplies from 0 V so that it starts empty and prints its charge at the start of every track phase.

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

Every figure below comes from one run of `.ci/run` in a clean clone on 8 cores, on the circuits, benches and configurations committed here (it runs `signoff run` on signoff/dac.toml and signoff/lepdithersar.toml).
The DAC is extracted from its layout (capacitance only) in every bench that contains it, marked "extracted" below.
The sampler, the phase generator, the comparator and dac_logic are schematics with junction areas and estimated wire loads.
The dither rows hold 8 fixed-seed mismatch samples at each corner, and the worst sample is shown.

| Figure | Netlist | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| dc_codes.max_error_lsb, eight inputs at code centres from -1.189 V to +1.194 V | extracted | 0.001 | 0.001 | 0.001 | 1.5 LSB |
| dc_codes.offset_lsb, raw | extracted | 0.000 | 0.000 | 0.000 | reported |
| dc_codes.gain_error_pct, raw, against 2 vref/1024 | extracted | -1.56 | -1.56 | -1.56 | reported |
| dc_codes.full_scale_v | extracted | 1.217 | 1.217 | 1.217 | 1.2 V or more |
| dc_codes.lsb_min_v, lsb_max_v | extracted | -0.064, 1.223 | -0.078, 1.222 | -0.042, 1.221 | -0.1 V, 1.3 V |
| extended_step.code_step, inputs 3/8 LSB apart | extracted | 3 | 3 | 2 | 2 to 4 |
| extended_step.mode_agreement_lsb | extracted | 0 | 0 | 0 | 1 LSB |
| supply_ripple.mean_shift_lsb, worse of two phases | extracted | 0 | 0.125 | 0 | 0.5 LSB |
| plate_voltages.max_v, full-scale steps in alternate frames | extracted | 1.692 | 1.702 | 1.870 | 1.98 V |
| plate_voltages.min_v | extracted | -0.164 | -0.199 | -0.197 | -0.3 V |
| plate_voltages.above_supply_v | extracted | -0.108 | 0.082 | -0.110, and 0.008 at 1.62 V | 0.3 V |
| dither_weights.half_ratio, quarter_ratio, eighth_ratio | extracted | 1.002 to 1.016 over all corners and samples | | | 0.65 to 1.35 |
| dither_weights.lsb_section_ratio | extracted | 1.000 | 1.004 | 0.995 | 0.99 to 1.01 |
| dither_weights.settle_ns, b9 step to 1/16 LSB | extracted | 27.3 | 40.3 | 37.5 | 300 ns |
| dither_weights.hold_drift_lsb, 40 us with every LSB-section bit high | extracted | | | 0.0066 at 1.62 V, 0.0114 at 1.98 V | 1/16 LSB |
| dac_coupling.lsb_to_top_ff, largest LSB-section bottom net to top_x | extracted | 0 | | | 0.03 fF |
| power.analog_power_uw, vdda and vref | extracted | 2.36 | | | 8 uW |
| comparator_noise.input_noise_uv, an estimate from .noise | schematic | 84 | 59 | 127 | 150 uV (stretch) |
| comparator_delay.decision_ns, 20 uV input | schematic | 12.1 | 17.1 | 9.2 | 50 ns |
| comparator_delay.input_cap_ff | schematic | 27.8 | 27.5 | 28.0 | 30 fF |
| sampler_switch.ron_max_ohm | schematic | 31.8 | 32.7 | 37.7 | 300 ohm |
| sampler_switch.max_stress_v | schematic | 1.832 | 1.651 | 2.011 | 1.98 V (missed) |
| track_leak.error_mv, top of the range, end of track | extracted | | | 0.038 at 1.62 V | 0.3 mV |
| nonoverlap_timing, smallest phase gap | schematic | 12.2 | 18.0 | 9.2 | 2 ns |
| signoff/dac.toml: DRC errors (KLayout, Magic), LVS | drawn | 0, 0, match | | | 0, match |

Every dc_codes input reads its ideal code at every corner, and the max_error figure is the rounding of the printed inputs.
The converter's raw offset is a fraction of an LSB, so the inputs at code centres read their ideal codes, while the inputs of supply_ripple and extended_step, which sit 1/16 LSB from code edges, show it.
The quiet supply_ripple run at tt puts the 511 to 512 transition between +0.18 and +0.31 LSB, where an ideal converter has it at 0.
The planted fault, the 1/4 LSB dither caps on the 1/8 LSB driver in schematic and layout, reads quarter_ratio = 0.003 and fails dither_quarter, and the planted layout fault, one unit's top plate on a bottom net, fails lvs.
The one row missed is sampler_stress, which stays in signoff/pending with its three attempts (doc/failures.rst), beside the parts not built yet (the Python model, the logic bench and reset test, the flow and the datasheet).

## Layout

The DAC is drawn by layout/dac.py, a gdstk script that reads the devices and capacitors of cells/dac.spice and writes build/layout/dac.gds, which is not committed.
The script draws the unit capacitor, the arrays and the wiring, and the driver and reset transistors with its own device functions rather than the kit's generators.
Each side has an MSB array of 16 by 8 units, common-centroid in its columns, inside a ring of dummy units with both plates on vssa, and an LSB sub-array of 8 by 8 units with a ring of its own and the bridge beside it.
No top_x wire crosses an LSB-section bottom net.
The driver row lies under the arrays, with one straight wire from each driver up to its bit's bus.
The pre-driver gates stay schematic in their own cell, dac_logic, which cells/dac.py writes beside dac.
The DAC measures 276.7 um by 69.7 um (19,294 um2) and holds 380 units, 180 dummies and two bridges.

![DAC layout](doc/dac_layout.png)

`signoff run signoff/dac.toml` judges the drawn DAC alone: DRC in KLayout and in Magic, LVS in netgen, and dither_weights.eighth_ratio on the extracted netlist at the three corners with 8 fixed-seed samples each.
signoff/lepdithersar.toml carries the layout key of the DAC as well, so every converter testbench and dither_weights simulate the extracted DAC.
The bridge is sized from the extraction (cells/dac.py), and the plot is made by `$PYTHON_EXE layout/plot.py` after `make layout`.

## Verification

| Bench | Circuit | Shows | Corners | Length |
|---|---|---|---|---|
| dc_codes | converter, native | eight DC inputs at code centres, endpoint fit, lsb node range | all | 9.5 frames |
| extended_step | converter, both modes | 13-bit step for inputs 3/8 LSB apart, agreement of the modes | all | 11.6 frames |
| supply_ripple | converter, native, command bench | mean shift of eight mid-scale codes under 50 mV of ripple, two phases | all | three runs of 9.5 frames side by side |
| plate_voltages | converter, native | peak and lowest plate voltages with full-scale steps in alternate frames | all, and ff_hot at 1.62 V | 4 frames |
| power | converter, native | analog power from vdda and vref over three frames | tt | 4 frames |
| dither_weights | dac with its next stages | dither ratios, lsb_section_ratio, b9 settling, hold drift | all, 8 samples, and ff_hot at 1.62 V | 46 us |
| track_leak | dac, samplers, phases | sampled error at the top of the range | ff_hot at 1.62 V | 9 us |
| dac_coupling | extracted dac, command bench | LSB-section bottom nets to top_x | once | extraction |
| comparator_delay | comparator | decision time, offset, kickback, input capacitance | all | short |
| comparator_noise | comparator | input noise, an estimate from .noise | all | short |
| sampler_switch | sampler, phases | on-resistance, terminal stress, bootstrap start | all | 45 us |
| nonoverlap_timing | phase generator | phase gaps | all | short |

The nets that show a conversion are xadc.top_p and xadc.top_n (the comparator inputs), xadc.xdac.lsb_p and xadc.xdac.lsb_n (the LSB-section nodes), xadc.b9 to xadc.b0 (the DAC code) and v(code), the output code read as one voltage.

Two studies run outside CI and are recorded with their commands.
doc/crossings.rst holds the block benches at six crossings outside the sign-off corners (`make crossings`), and doc/mismatch.rst the comparator offset over 20 samples (4.52 mV sigma) and supply_ripple over 4 samples at tt (`make mismatch`).

## Simulation time

The converter testbenches use KLU at reltol 5e-5, which gave every code of the sparse solver at reltol 1e-5 in dc_codes, extended_step and all three supply_ripple runs (doc/failures.rst).
Runs of 1.1 and 2.1 frames of the dc_codes deck at tt on the schematic DAC, with five runs on the machine at once, took 23.5 s a frame at those settings and 49.1 s with the sparse solver at reltol 1e-5.
The whole of `.ci/run` took 28.8 minutes (1729 s) on 8 cores in a clean clone of the final design, about 3.5 minutes of them for signoff/dac.toml, and 23.5 minutes in an earlier clean clone whose configuration listed the same benches in another order. Both runs gave the same figures.

## Use

The converter at typical, one DC-code run and one extended-mode run side by side, with the DAC drawn and extracted first (10.6 minutes in a clean clone on this machine):

    make typical

It prints every figure and row, and leaves the table in build/typical/spec/table.md, every value in build/typical/spec/values.csv, and each run's deck and log in build/typical/spec/BENCH/CORNER.

The tests of the measurement code, which CI runs:

    make test

Both commands install the Python packages they need (pytest and gdstk, from the package registry).
`make layout` draws the DAC, `make crossings` and `make mismatch` run the two studies, and `make signoff` runs the sign-off of the converter.

The project needs `signoff`, the sign-off command installed with the design tools, besides ngspice with XSPICE, Icarus Verilog 13, Python 3 with pip, and KLayout's Python ($PYTHON_EXE) for the layout plot.
`signoff run signoff/lepdithersar.toml` runs every bench at the corners of the specification and holds each figure to its limit.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item still failing is listed in signoff/pending.
