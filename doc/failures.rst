Design failures
===============

Each failure met while building the converter, with its cause and fix.
Figures are from schematic runs at tt unless a corner is named.

Converter
---------

Range centred on code 504 instead of 512
   Cause: bit 3 and the LSB section are not sampled, and in track they sat at the D = 512 state (p side at vssa, n side at vref).
   That leaves 1.875 units times vref of differential charge, so the transition moved to D = 504 + 420 vd and the range became -1.200 V to +1.236 V, with code 0 at -1.19 V.
   Fix: bit 3 tracks in the opposite state (p side at vref), which leaves 0.125 unit and puts the 511 to 512 transition at vd = 0.
   The range is now -1.219 V to +1.217 V.

Codes scattered by up to 5 LSB
   Cause: with the default reltol of 1e-3, the charge on the floating top plates drifts by millivolts over a frame, about one LSB at the comparator.
   Fix: reltol 1e-5 in the converter fixture.
   At 1e-4 two of the eight dc_codes inputs were still one code off the ideal floor, and at 1e-5 all eight sit on it.

Converter runs took 60 s a frame
   Cause: a transient step argument of 2 ns also capped the internal step at 2 ns.
   Fix: an explicit 20 ns maximum step.

Comparator
----------

Decisions leaned toward the previous one
   Cause: a NAND latch hung straight on the StrongARM outputs loaded them by the state it held, and every +-20 uV decision read 1.
   Fix: equal inverters between the StrongARM and a NOR latch.

Input noise of 670 uV
   Cause: a strong tail and no capacitance on the integrating nodes gave 0.18 ns of integration.
   Fix: a long-channel tail that keeps the pair near weak inversion, and 133 fF on each integrating node.

Flicker noise of 185 uV to 200 uV at ff_hot
   Cause: the nfet_01v8 input pair.
   Fix: an nfet_01v8_lvt pair, with about 20 times less flicker noise, at the cost of a larger mismatch coefficient.

Sampler
-------

Gate lagging the bottom node at hold entry (1.93 V across the switch)
   Cause: a strong bottom-node reset while the pass device was cut off at once.
   Fix: the gate discharges into the bottom node, the pass device stays on while the bottom falls, and the reset is split into a moderate immediate one and a strong late one.

Guard node at 2.09 V against a grounded bulk
   Cause: the phase edge coupled into a reset device outside the switch well.
   Fix: that device was moved into the switch well.

Bottom node at -0.27 V to -0.41 V at the start of track
   Cause: the node floated while the gate took its charge from the bootstrap capacitor.
   Fix: the late strong hold, a gate precharge from vdda through the clamp, and a slower kick.

Kick device with vin + vdda on its drain
   Cause: the kick path had no guard.
   Fix: a guard transistor in the kick path, with the kick clamp removed.

Hold entry over 6 ns at ss_cold
   Cause: the whole reset had been slowed, leaving 2.3 V across the bit-4 switch once the drivers were enabled.
   Fix: the split reset above.

Release node coupled 0.2 V beyond the rails
   Cause: a long-channel switching device.
   Fix: a short switching device stacked on a long one with a fixed gate.

1.2 uW at ff_hot
   Cause: off-state leakage of wide pfet_01v8 devices at l = 0.15 um.
   Fix: l = 0.3 um on the pass device and the clamp.

DAC
---

lsb_p 62 mV below vssa for a nanosecond
   Cause: a small bit falling fast dragged the other LSB-section plates against weak holding devices.
   Fix: wider holding pull-downs on bits 2 to 0.
   Longer channels that equalised the time constants made it worse, through gate-charge kicks.

Top plates leaking 1.4 nA at ff_hot with a 1.62 V supply
   Cause: a standard-threshold reset PMOS whose gate sits only 0.12 V above a top plate at 1.5 V.
   The hold drifted by 0.5 mV/us, and settle_ns read 392 ns.
   Fix: a 4 um pfet_01v8_hvt reset switch, which drifts 68 uV over 40 us at that crossing.

Open
----

Sampler stress 2.022 V at ff_hot
   The 1 ns phase edges couple into small nodes that sit at a rail (the starved-inverter nodes by about 40 mV, the gate and bottom nodes by 17 mV to 23 mV).
   The devices at the boosted voltage see at most 1.86 V.
   The row sampler_stress is listed in signoff/pending.

MSB pull-ups leaking in track at ff_hot with a 1.62 V supply
   The lvt pull-ups of bits 9 to 4 sit with their gate at vdda while the bottom plate follows an input up to 1.5 V, so at a 1.62 V supply they conduct into vref.
   In the sampler testbench, with a copy of that driver, the sampled value is 0.84 mV low at that crossing and 0.002 mV low with standard-threshold pull-ups.
   This crossing is outside the three sign-off corners and is listed in signoff/pending.
