Sampler boosted stress 1.973 V at ff_hot, attempt 3
===================================================

Change: attempt 2 with a shorter feed (l=8), so that the bootstrap capacitor recharges in time at ss_cold, and a wider bleed (w=0.7) to keep top below vdda at ff_hot.

Results of `signoff run signoff/sampler.toml -j 2` on the extracted sampler, with the kept design at ff_hot for comparison:

=================  =====  =======  ======  ===================
Figure             tt     ss_cold  ff_hot  ff_hot, kept design
=================  =====  =======  ======  ===================
boosted_stress_v   1.827  1.659    1.973   2.005
max_stress_v       1.837  1.665    2.007   2.016
ron_max_ohm        36.5   39.3     39.0    38.1
off_delay_ns       0.58   0.76     0.57    0.51
power_uw           0.076  0.058    0.237   0.103
boot_ready_pct     99.99  99.59    98.76   100.0
=================  =====  =======  ======  ===================

track_error_mv, hold_vgs_max_v and hold_leak_na did not change.

The row was met at every corner with 7 mV to spare at ff_hot, where top rested about 25 mV below vdda.
The feed sets the price.
Top sits below vdda by the bleed current times the resistance of the feed, and the feed must be strong enough to recharge the capacitor at ss_cold within 2 us of the supply ramp.
The added leakage is then about 70 nA at ff_hot, which more than doubles power_uw there.
boot_ready_pct also fell by 1.2 points at ff_hot and 0.4 points at ss_cold, ron_max_ohm rose by up to 2.4 %, off_delay_ns by up to 0.06 ns, and max_stress_v rose by 0.7 mV at ss_cold.
The vdda n-well kept the LU.3 error of attempt 2.
The design was not kept, because it trades power, boost and turn-off time for the row.
