* position run of one decision, included by the decks of lepdithersar.position_runs after the
* models, the cells and the analog top; each deck gives vd_src and the logic waveforms track_in,
* convert_in, b9_in .. b0_in and d2_in .. d0_in

.options klu reltol=5e-6 vntol=1e-8 abstol=1e-14
* as in the converter fixture, 10 fA/V from every node to ground for klu with the extracted sampler
.options rshunt=1e14
.csparam supply={vdd}

* supplies
vdda vdda_pin 0 {vdd}
rdda vdda_pin vdda 1
vddd vddd_pin 0 {vdd}
rddd vddd_pin vddd 1
rssa vssa 0 1
rssd vssd 0 1

* reference, 20 ohm with 100 pF at the pin
vref vref_src 0 {vref}
rref vref_src vref 20
cref vref 0 100p

* clock through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50

* input, 1 kohm in series with 2 pF at each pin
einp vinp_src 0 vol={0.9 + 0.5*v(vd_src)}
einn vinn_src 0 vol={0.9 - 0.5*v(vd_src)}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
cinp vinp 0 2p
cinn vinn 0 2p

* logic outputs through the buffers of the converter top
xbtrack track_in vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xbconv convert_in vssd vssd vddd vddd convert sky130_fd_sc_hd__buf_2
xbb9 b9_in vssd vssd vddd vddd b9 sky130_fd_sc_hd__buf_2
xbb8 b8_in vssd vssd vddd vddd b8 sky130_fd_sc_hd__buf_2
xbb7 b7_in vssd vssd vddd vddd b7 sky130_fd_sc_hd__buf_2
xbb6 b6_in vssd vssd vddd vddd b6 sky130_fd_sc_hd__buf_2
xbb5 b5_in vssd vssd vddd vddd b5 sky130_fd_sc_hd__buf_2
xbb4 b4_in vssd vssd vddd vddd b4 sky130_fd_sc_hd__buf_2
xbb3 b3_in vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
xbb2 b2_in vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb1 b1_in vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb0 b0_in vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbd2 d2_in vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xbd1 d1_in vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xbd0 d0_in vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2

xcore vinp vinn vref clk track convert b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0 comp top_p top_n
+ vdda vssa lepdithersar_core

* the logic's input
xcomp_load comp vssd vssd vddd vddd comp_b sky130_fd_sc_hd__inv_1
