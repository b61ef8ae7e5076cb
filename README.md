# lepdithersar

lepdithersar is a differential 10-bit, 100 kS/s successive-approximation ADC on SKY130 for the housekeeping channel of a power-management chip.
An extended mode adds three bits by a binary search over sub-LSB shifts of the capacitor DAC: one sample is held for four conversions, and the 13-bit code comes at 25 kS/s.
The input is sampled on the bottom plates of the DAC's six largest bits while the top plates are held at the reference, so the converted range is plus or minus 1.218 V whatever the top-plate parasitics.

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

The ideal transfer is code10 = floor(512 + vd/LSB) with LSB = vref/420 = 2.857 mV... see doc/datasheet notes below.

## Results

Every figure is from the schematic (transistor level, no layout yet), made by the command named in its row.

| Figure | Value | Limit | Run |
|---|---|---|---|

## Use

The converter at typical, one DC-code run and one extended-mode run:

    make typical

The tests of the measurement code, which CI runs:

    make test

The project needs `signoff`, the sign-off command installed on these machines, besides ngspice with XSPICE and Icarus Verilog.
`signoff run signoff/lepdithersar.toml` runs every bench at the corners of the specification and holds each figure to its limit.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every item still failing is listed in signoff/pending.
