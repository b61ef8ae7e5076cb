Sampler stress 2.011 V at ff_hot, attempt 3
===========================================

Change: 20 fF on each starved node of the slow release, which halved their excursions past the rail (34 mV and 26 mV to 17 mV and 12 mV).
The largest remaining excursion is the pass control node, pushed 42 mV above vdda by the rising gate at the start of track.
Several devices, the bootstrap capacitor among them, rest with their terminals on vdda and vssa, so at a 1.98 V supply they sit at the limit when quiet, and any edge crosses it.
sampler_switch reads 1.832 V, 1.651 V and 2.011 V at tt, ss_cold and ff_hot, and 2.010 V to 2.017 V at the three crossings with a 1.98 V supply.
Tried outside the cell and not kept: a 3 kohm resistor in series with each phase driver (2.003 V), a poly resistor there (2.009 V) and weaker phase drivers (2.014 V).
The row sampler_stress stays in signoff/pending with these three attempts.
