Sampler boosted stress 1.962 V at ff_hot, attempt 2
===================================================

Change: attempt 1, with top resting below vdda when hot.
A bleed pfet (w=0.6 l=0.15) with its gate and source on top and its drain on the gate node leaks from top into the gate node in hold.
The charger is fed from vdda through a long pfet with its gate on vssa (feed, w=0.42 l=20), so that the leakage drops across it and top settles below vdda.
A 5 um x 5 um capacitor from feed to vdda holds feed when top returns charge through the charger at the start of track.
The divider for high was made faster (diode l=0.5, sink w=1, a 10 um x 10 um capacitor).
sampler_switch added the bleed to the boosted figure and read the charger against feed.

Results of `signoff run signoff/sampler.toml -j 2` on the extracted sampler, with the kept design at ff_hot for comparison:

=================  =====  =======  ======  ===================
Figure             tt     ss_cold  ff_hot  ff_hot, kept design
=================  =====  =======  ======  ===================
boosted_stress_v   1.827  1.660    1.962   2.005
max_stress_v       1.836  1.665    2.005   2.016
ron_max_ohm        36.5   39.3     39.2    38.1
off_delay_ns       0.58   0.76     0.56    0.51
power_uw           0.076  0.058    0.184   0.103
boot_ready_pct     94.5   70.3     97.2    100.0
=================  =====  =======  ======  ===================

track_error_mv, hold_vgs_max_v and hold_leak_na did not change.

The row was met at every corner.
Top rested about 55 mV below vdda at ff_hot, and high 0.11 V to 0.20 V below it.
The pass device then reached 1.954 V from the gate node, the bleed and the control pull-up 1.962 V, and the charger 1.968 V.
The feed is too weak when cold.
It had charged the empty bootstrap capacitor to only 1.14 V at the first track, 2 us after the supply ramp at ss_cold, so boot_ready fell to 70 % there and to 94 % at tt. Every later track at ss_cold found the capacitor full.
The added leakage, about 40 nA at ff_hot, raised power_uw by 80 % there.
DRC found one LU.3 error, because the vdda n-well, which now holds five devices, left its first p-diffusion more than 15 um from the well's tap column.
The design was not kept.
