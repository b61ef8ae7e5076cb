* converter, sources and loads of the converter testbenches, after the cells and the logic model

* klu at reltol 5e-5 keeps every code of the sparse solver at 1e-5, and 1e-4 does not. a
* decision 0.2 LSB from its threshold flips there, because the clock edge first kicks the top
* plates about 1 mV the other way for 2 ns.
* ngspice holds trtol at 1 for the d_cosim logic. xtrtol=7 saves 40 % of the cpu but scatters
* the codes by up to 13 LSB13, and with chgtol tight enough to hold them it costs 1.6 times as
* much, so against a reference at ten times tighter tolerance these settings stay the cheapest.
.options klu reltol=5e-5 vntol=1e-7 abstol=1e-13
* 10 fA/V from every node to ground. with the extracted sampler, klu otherwise fails to converge
* at some step, first at 1 ps in the position runs, and the leak is far below any junction's
.options rshunt=1e14

.include clock.spice
.param frame={14*tclk}
.param vcm=0.9

* supplies, stacked on the ripple node
vdda vdda_pin ripple {vdd}
rdda vdda_pin vdda 1
vddd vddd_pin ripple {vdd}
rddd vddd_pin vddd 1
rssa vssa 0 1
rssd vssd 0 1

* reference, 20 ohm with 100 pF at the pin
vref vref_src 0 {vref}
rref vref_src vref 20
cref vref 0 100p

* clock, reset and mode through 50 ohm with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_src rst_n 50
rmode mode_src mode 50

* input, 1 kohm in series with 2 pF at each pin
einp vinp_src 0 vol={vcm + 0.5*v(vd_src)}
einn vinn_src 0 vol={vcm - 0.5*v(vd_src)}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k
cinp vinp 0 2p
cinn vinn 0 2p

xadc vinp vinn vref clk rst_n mode
+ code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+ vdda vssa vddd vssd lepdithersar

* output code as one voltage, for reading only
bcode code 0 v={u(v(code0)-0.5*v(vddd)) + 2*u(v(code1)-0.5*v(vddd)) + 4*u(v(code2)-0.5*v(vddd))
+ + 8*u(v(code3)-0.5*v(vddd)) + 16*u(v(code4)-0.5*v(vddd)) + 32*u(v(code5)-0.5*v(vddd))
+ + 64*u(v(code6)-0.5*v(vddd)) + 128*u(v(code7)-0.5*v(vddd)) + 256*u(v(code8)-0.5*v(vddd))
+ + 512*u(v(code9)-0.5*v(vddd)) + 1024*u(v(code10)-0.5*v(vddd)) + 2048*u(v(code11)-0.5*v(vddd))
+ + 4096*u(v(code12)-0.5*v(vddd))}
