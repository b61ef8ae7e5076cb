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
                                       |     +-- b9..b0, d2..d0 <-- sc_hd buffers <---+----------+
 clk ---------------------------> [nonoverlap] <-- track, convert <-- sc_hd buffers
                                   phi_t, phi_tb -> dac top and lsb resets
                                   phi_s, phi_sb -> samplers ; en -> dac drivers ; clk_cmp -> comparator
```

| Block | File | Contents |
|---|---|---|
| sampler | cells/sampler.spice | bootstrapped NMOS switch, one per side, six switches on one boosted gate |
| nonoverlap | cells/nonoverlap.spice | reset, sample and driver-enable phases in order, comparator clock |
| dac | cells/dac.spice (written by cells/dac.py) | split array of 3 um cap_mim_m3_1 units, bridge, dither weights, drivers |
| comparator | cells/comparator.spice | StrongARM latch with an SR latch |
| sar_logic | rtl/sar_logic.sv | 14-clock frames, SAR register, four-pass dither search, output register |
| top | cells/lepdithersar.spice | the blocks, the logic in d_cosim and the kit buffers |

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

Every figure below comes from the schematic (transistor level, with estimated wire loads and no layout yet).
All come from one run of `signoff run signoff/lepdithersar.toml` in a clean clone, which CI repeats on every landing.
The dither rows hold 8 fixed-seed mismatch samples at each corner, and the worst sample is shown.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| dc_codes.max_error_lsb, eight inputs from -1.19 V to +1.19 V | 0.71 | 0.71 | 0.00 | 1.5 LSB |
| dc_codes.offset_lsb, raw | 0.0 | 0.0 | 0.0 | reported |
| dc_codes.gain_error_pct, raw, against 2 vref/1024 | -1.62 | -1.62 | -1.42 | reported |
| dc_codes.full_scale_v | 1.217 | 1.217 | 1.215 | 1.2 V or more |
| dc_codes.lsb_min_v, lsb_max_v | -0.068, 1.222 | -0.083, 1.223 | -0.045, 1.220 | -0.1 V, 1.3 V |
| extended_step.code_step, inputs 3/8 LSB apart | 3 | 3 | 3 | 2 to 4 |
| extended_step.mode_agreement_lsb | 0 | 0 | 0 | 1 LSB |
| supply_ripple.mean_shift_lsb, worse of two phases | 0 | 0 | 0 | 0.5 LSB |
| dither_weights.half_ratio, quarter_ratio, eighth_ratio | 0.997 to 1.002 over all corners and samples | | | 0.65 to 1.35 |
| dither_weights.lsb_section_ratio | 0.998 to 1.002 over all corners | | | 0.99 to 1.01 |
| dither_weights.settle_ns, b9 step to 1/16 LSB | 16.4 | 24.6 | 43.3 | 300 ns |
| power.analog_power_uw, vdda and vref | 2.19 | | | 8 uW |
| comparator_noise.input_noise_uv, an estimate from .noise | 84 | 59 | 127 | 150 uV (stretch) |
| comparator_delay.decision_ns, 20 uV input | 12.1 | 17.1 | 9.2 | 50 ns |
| comparator_delay.input_cap_ff | 27.8 | 27.5 | 28.0 | 30 fF |
| sampler_switch.ron_max_ohm | 32 | 34 | 38 | 300 ohm |
| sampler_switch.max_stress_v | 1.84 | 1.66 | 2.02 | 1.98 V (missed) |
| nonoverlap_timing, smallest phase gap | 12.2 | 18.0 | 9.2 | 2 ns |

The mid-scale inputs of supply_ripple sit at least 1/16 LSB from the 511 to 512 edge, so a smaller shift changes no code, and no code changed.
The rows not met, and the parts not built yet (the drawn DAC, the Python model, the logic bench and the flow), are listed in signoff/pending.

A whole run of CI took 68 minutes on 8 cores, most of it in supply_ripple (25.5 frames, 58 minutes at each corner).
One converter frame (10 us) takes about 100 s of ngspice at tt with reltol 1e-5, taken as the difference between runs of 2.1 and 1.1 frames (228 s and 126 s, run side by side).
With eight runs sharing the machine in CI a frame takes 90 s to 140 s.

## Use

The converter at typical, one DC-code run and one extended-mode run (about 25 minutes):

    make typical

The tests of the measurement code, which CI runs:

    make test

The project needs `signoff`, the sign-off command installed with the design tools, besides ngspice with XSPICE and Icarus Verilog 13.
`signoff run signoff/lepdithersar.toml` runs every bench at the corners of the specification and holds each figure to its limit.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every item still failing is listed in signoff/pending.
