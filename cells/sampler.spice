* lepdithersar bootstrapped bottom-plate sampler, one per side

.subckt sampler vin out9 out8 out7 out6 out5 out4 phi_s phi_sb vdda vssa

* bit switches
* widths follow the plate count, 64 down to 2 units, for one time constant on every bit
* the bulk is the bottom of the bootstrap capacitor, a p-well in deep n-well at vdda. it
* follows vin in track and sits at vssa in hold, so the boosted gate stays within vdda of
* every terminal.
xswitch9 out9 gate vin bottom sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xswitch8 out8 gate vin bottom sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xswitch7 out7 gate vin bottom sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xswitch6 out6 gate vin bottom sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xswitch5 out5 gate vin bottom sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswitch4 out4 gate vin bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bootstrap capacitor
* 0.46 pF against about 70 fF on gate and top, for a boost near 0.87 vdda
xboot top bottom sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* weak, so that the bottom resets overcome it when the sampler opens
xinput vin gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bottom reset
* the prompt reset is moderate so that the gate can follow the top down through the pass
* device. the strong hold acts late on both edges and keeps the bottom at vssa while the
* gate charges at the start of track.
xbottom_reset bottom phi_sb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottom_hold bottom release vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* slow release
* starved inverter into 40 fF, a few ns on each edge
xrelease_up release phi_s pstarve vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_pstarve pstarve vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_down release phi_s starve vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_starve starve vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_delay release vssa sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* the phase edges couple through the switching devices into the starved nodes, which the long
* devices restore slowly. 20 fF on each halves the excursion past the rail.
xstarve_hold starve vssa sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xpstarve_hold pstarve vdda sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* top recharge and pass, n-well on top
* the charger is weak because hold lasts at least 7.9 us. the wide pfets here and in the
* clamp use l=0.3, because at l=0.15 they leak about 0.19 uA/um off at ff_hot.
xcharge top gate vdda top sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpass gate control top top sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass control
* the kick pulls control to bottom through a guard, because control rises to top in hold
xfollow control gate bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcontrol_up control gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_guard control vdda kick bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick kick phi_s bottom bottom sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate discharge into bottom
* discharging to bottom rather than vssa keeps top minus gate within vdda. the clamp holds
* the guard node at vdda in track and precharges the gate from vdda at its start.
xguard gate vdda guard bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_reset guard phi_sb bottom bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp guard phi_sb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sampler
