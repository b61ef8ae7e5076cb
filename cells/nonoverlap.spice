* lepdithersar phase generator

.subckt nonoverlap_inv a y vdda vssa
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nonoverlap_inv

* output stage for up to about 100 fF of gates and wire
.subckt nonoverlap_drv a y vdda vssa
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn y a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nonoverlap_drv

.subckt nonoverlap_nor2 a b y vdda vssa
* series pmos doubled to match the single nmos
xmpa mid a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb y b mid vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nonoverlap_nor2

* non-inverting delay, at least 2 ns at ff_hot
.subckt nonoverlap_delay a y vdda vssa
* long channels starve the first two stages
xmp1 n1 a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn1 n1 a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 n2 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 n2 n1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two plain stages square the slow edge
x3 n2 n3 vdda vssa nonoverlap_inv
x4 n3 y vdda vssa nonoverlap_inv
.ends nonoverlap_delay

.subckt nonoverlap track convert clk phi_t phi_tb phi_s phi_sb en clk_cmp vdda vssa

* reset phase, follows track at once
xtb track track_b vdda vssa nonoverlap_inv
xt track_b phi_t vdda vssa nonoverlap_drv
xtbo phi_t phi_tb vdda vssa nonoverlap_drv

* sampling phase, opens one delay after the reset phase
* and closes one delay after the drivers let go
xdtrack track track_late vdda vssa nonoverlap_delay
xltb track_late track_late_b vdda vssa nonoverlap_inv
xnors track_late_b en_late phi_s_int vdda vssa nonoverlap_nor2
xsb phi_s_int phi_sb vdda vssa nonoverlap_drv
xs phi_sb phi_s vdda vssa nonoverlap_drv
xds phi_s phi_s_late vdda vssa nonoverlap_delay

* driver enable, one delay after the sampler opens
xnore track phi_s_late en_int vdda vssa nonoverlap_nor2
xeb en_int en_b vdda vssa nonoverlap_inv
xe en_b en vdda vssa nonoverlap_drv
xde en en_late vdda vssa nonoverlap_delay

* comparator clock, low half of clk while converting
* convert moves on rising clk edges, so the gate cannot glitch
xcb convert convert_b vdda vssa nonoverlap_inv
xnorc clk convert_b clk_cmp_int vdda vssa nonoverlap_nor2
xcmpb clk_cmp_int clk_cmp_b vdda vssa nonoverlap_inv
xcmp clk_cmp_b clk_cmp vdda vssa nonoverlap_drv

.ends nonoverlap
