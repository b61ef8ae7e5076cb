* lepdithersar converter top
* the testbench includes the leaf cells, so that the sign-off can put an extracted dac in place

.subckt lepdithersar vinp vinn vref clk rst_n mode
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+ vdda vssa vddd vssd

* logic inputs
ain [clk rst_n mode comp] [clk_q rst_n_q mode_q comp_q] lepdithersar_input
.model lepdithersar_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p

* conversion and dither-search logic, sar_logic.sv in Icarus
* the d_cosim model sar_logic is defined by the testbench, which knows the build folder
alogic [clk_q rst_n_q mode_q comp_q]
+ [track_q convert_q b9_q b8_q b7_q b6_q b5_q b4_q b3_q b2_q b1_q b0_q d2_q d1_q d0_q
+  c12_q c11_q c10_q c9_q c8_q c7_q c6_q c5_q c4_q c3_q c2_q c1_q c0_q done_q] sar_logic

* register outputs into the kit buffers
aout [track_q convert_q b9_q b8_q b7_q b6_q b5_q b4_q b3_q b2_q b1_q b0_q d2_q d1_q d0_q
+  c12_q c11_q c10_q c9_q c8_q c7_q c6_q c5_q c4_q c3_q c2_q c1_q c0_q done_q]
+ [track_r convert_r b9_r b8_r b7_r b6_r b5_r b4_r b3_r b2_r b1_r b0_r d2_r d1_r d0_r
+  c12_r c11_r c10_r c9_r c8_r c7_r c6_r c5_r c4_r c3_r c2_r c1_r c0_r done_r] lepdithersar_output
.model lepdithersar_output dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* buffers into the analog blocks
xbtrack track_r vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xbconv convert_r vssd vssd vddd vddd convert sky130_fd_sc_hd__buf_2
xbb9 b9_r vssd vssd vddd vddd b9 sky130_fd_sc_hd__buf_2
xbb8 b8_r vssd vssd vddd vddd b8 sky130_fd_sc_hd__buf_2
xbb7 b7_r vssd vssd vddd vddd b7 sky130_fd_sc_hd__buf_2
xbb6 b6_r vssd vssd vddd vddd b6 sky130_fd_sc_hd__buf_2
xbb5 b5_r vssd vssd vddd vddd b5 sky130_fd_sc_hd__buf_2
xbb4 b4_r vssd vssd vddd vddd b4 sky130_fd_sc_hd__buf_2
xbb3 b3_r vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
xbb2 b2_r vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbb1 b1_r vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbb0 b0_r vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbd2 d2_r vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xbd1 d1_r vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xbd0 d0_r vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2

* output pins
xbc12 c12_r vssd vssd vddd vddd code12 sky130_fd_sc_hd__buf_1
xbc11 c11_r vssd vssd vddd vddd code11 sky130_fd_sc_hd__buf_1
xbc10 c10_r vssd vssd vddd vddd code10 sky130_fd_sc_hd__buf_1
xbc9 c9_r vssd vssd vddd vddd code9 sky130_fd_sc_hd__buf_1
xbc8 c8_r vssd vssd vddd vddd code8 sky130_fd_sc_hd__buf_1
xbc7 c7_r vssd vssd vddd vddd code7 sky130_fd_sc_hd__buf_1
xbc6 c6_r vssd vssd vddd vddd code6 sky130_fd_sc_hd__buf_1
xbc5 c5_r vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_1
xbc4 c4_r vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_1
xbc3 c3_r vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_1
xbc2 c2_r vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_1
xbc1 c1_r vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_1
xbc0 c0_r vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_1
xbdone done_r vssd vssd vddd vddd done sky130_fd_sc_hd__buf_1

* analog core
xcore vinp vinn vref clk track convert b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0 comp top_p top_n
+ vdda vssa lepdithersar_core

.ends lepdithersar

.subckt lepdithersar_core vinp vinn vref clk track convert b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0
+ comp top_p top_n vdda vssa
xsamplep vinp bp9 bp8 bp7 bp6 bp5 bp4 phi_s phi_sb vdda vssa sampler
xsamplen vinn bn9 bn8 bn7 bn6 bn5 bn4 phi_s phi_sb vdda vssa sampler
xdac top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bn9 bn8 bn7 bn6 bn5 bn4
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0 en phi_t phi_tb vref vdda vssa dac
xcomparator top_p top_n clk_cmp comp vdda vssa comparator
xphases track convert clk phi_t phi_tb phi_s phi_sb en clk_cmp vdda vssa nonoverlap

* wire loads between blocks, estimated
cwcomp comp vssa 5f
cwclk clk_cmp vssa 10f
cwphis phi_s vssa 20f
cwphisb phi_sb vssa 20f
cwen en vssa 20f
cwt phi_t vssa 10f
cwtb phi_tb vssa 10f
cwb9p bp9 vssa 4f
cwb8p bp8 vssa 4f
cwb7p bp7 vssa 4f
cwb6p bp6 vssa 4f
cwb5p bp5 vssa 4f
cwb4p bp4 vssa 4f
cwb9n bn9 vssa 4f
cwb8n bn8 vssa 4f
cwb7n bn7 vssa 4f
cwb6n bn6 vssa 4f
cwb5n bn5 vssa 4f
cwb4n bn4 vssa 4f

.ends lepdithersar_core
