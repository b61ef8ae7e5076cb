Sampler boosted stress 1.990 V at ff_hot, attempt 1
===================================================

Change: the gates of the guard and of the kick guard moved from vdda to a new node, high, which a leakage divider holds below vdda.
The divider is a diode-connected pfet from vdda (w=0.42 l=1), an nfet held off to vssa (w=0.42 l=0.15) and a 6 um x 6 um capacitor to vdda.
sampler_switch read the guard against high instead of vdda.

Results of `signoff run signoff/sampler.toml -j 2` on the extracted sampler, with the kept design at ff_hot for comparison:

=================  =====  =======  ======  ===================
Figure             tt     ss_cold  ff_hot  ff_hot, kept design
=================  =====  =======  ======  ===================
boosted_stress_v   1.817  1.649    1.990   2.005
max_stress_v       1.835  1.665    2.014   2.016
ron_max_ohm        36.7   39.4     38.9    38.1
off_delay_ns       0.66   0.77     0.64    0.51
power_uw           0.076  0.058    0.105   0.103
boot_ready_pct     100.0  100.0    100.0   100.0
=================  =====  =======  ======  ===================

track_error_mv, hold_vgs_max_v and hold_leak_na did not change.

The guard left the figure, because high settled 0.22 V to 0.36 V below vdda at ff_hot and every terminal of the guard stayed within 1.72 V of its gate.
The pass device did not change and set the figure.
In hold its gate (control) rests at top, which the charger holds at vdda, and its drain rests on the gate node at vssa, so it sits at vdda - vssa and reached 1.990 V when phi_sb fell at the start of track.
The charger, with its gate on the gate node and its source on vdda, stays at 2.004 V, but it is not one of the devices of the row.
The weaker guard slowed the turn-off by 0.13 ns at ff_hot.
The divider runs on leakage alone and had not settled 45 us after the supply ramp, so its level depends on the ramp and on the coupling of the edges (0.01 V to 0.15 V below vdda on the schematic, 0.22 V to 0.36 V extracted).
