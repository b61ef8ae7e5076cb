Sampler stress 2.013 V at ff_hot, attempt 2
===========================================

Change: sampler_switch drives phi_s and phi_sb from the phase generator on vdda, fed from track and convert through kit buffers, as in the converter, with its own 1 ohm supply.
This removed the kit buffer's overshoot from the figure.
