Sampler stress 2.022 V at ff_hot, attempt 1
===========================================

The 1 ns phase edges couple into small nodes that sit at a rail (the starved-inverter nodes by about 40 mV, the gate and bottom nodes by 17 mV to 23 mV).
The kit buffer that drove phi_s in the testbench overshot to 1.995 V itself.
The devices at the boosted voltage see at most 1.86 V.
