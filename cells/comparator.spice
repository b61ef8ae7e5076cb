* lepdithersar strongarm comparator with sr latch

.subckt comparator_strongarm inp inn clk outp outn xp xn vdda vssa

* tail
* long and narrow, so the pair runs near weak inversion for the best gm/id
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=1.0 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail pull-down in reset
* drains the peak the floating tail keeps from a high input, so every edge starts from the
* pair's own reset level. no shorter, or it pulls the tail below that level and the
* precharge feeds the pair through the whole reset.
xtailreset vssa clk tail vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input pair
* lvt for its low flicker noise. 2 um2 per side gives about 5.5 mV offset sigma and leaves
* input capacitance for the kick cancellers
xinp1 xp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp2 xp inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn1 xn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn2 xn inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* kick cancellers
* inverted in reset with source and drain on clk, they hand their channel charge back to
* the inputs as clk rises, against the charge the pair draws as its channel forms.
xkickp clk inp clk vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickn clk inn clk vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration caps
* sized for the input noise at ff_hot, most of the decision energy goes here. 120 fF with the
* drawn core's 13 fF of wiring on xp and xn gives the 133 fF that the schematic was sized with.
xcapxp xp vssa sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xcapxn xn vssa sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* cross-coupled pair, outn falls when inp wins
* minimum size, regeneration is short next to the integration
xlatchn1 outn outp xp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchn2 outp outn xn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchp1 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchp2 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* minimum size, reset has half a clock period
xpreoutn outn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreoutp outp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprexp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprexn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator_strongarm

.subckt comparator_latch outp outn comp vdda vssa

* output inverters
* the strongarm outputs drive these and nothing else. a latch gate on them loads the
* two sides unequally by the state it holds and biases the next decision toward the last.
xbufpn setp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xbufpp setp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufnn setn outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xbufnp setn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nor sr latch, setp sets comp
* both inputs low in reset, so comp holds while the strongarm precharges
xsetn1 qb setp vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsetn2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsetp1 mid1 setp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetp2 qb q mid1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetn1 q setn vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xresetn2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xresetp1 mid2 setn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetp2 q qb mid2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
* drives one logic input and its wire
xoutn comp qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xoutp comp qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator_latch

.subckt comparator inp inn clk comp vdda vssa
xcore inp inn clk outp outn xp xn vdda vssa comparator_strongarm
xlatch outp outn comp vdda vssa comparator_latch

* wire loads, estimated
* the parent is not drawn as a whole, so the wires to the inputs and between core and latch stay estimates
cwinp inp vssa 1f
cwinn inn vssa 1f
cwoutp outp vssa 0.5f
cwoutn outn vssa 0.5f
.ends comparator
