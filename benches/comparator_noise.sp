comparator input noise, estimate from .noise at the integration phase

* ngspice has no periodic noise analysis and its devices are silent in transient, so this
* is an estimate. the strongarm core is frozen in its integration phase: clock high,
* inputs at 0.91 V, x nodes 0.3 V below their precharge level and outputs at it, each
* pinned at dc through a 1 H inductor. the inductors load signal and noise alike, so the
* input-referred density does not depend on them. that density is integrated up to
* 1/(2T), the noise bandwidth of an integrator of length T, where T runs from the clock
* edge to the outputs leaving their precharge level in a balanced transient decision.
* the band starts seven decades lower to take in the flicker noise of a long record.

.include ../cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the extracted core, its pins held by the inductors, stalls the first transient step at the
* default tolerance (timestep too small), so tighten it as the delay bench does
.option reltol=1e-5
* 10 fA/V from every node to ground, as in the converter fixture: the frozen extracted core
* otherwise fails to converge in its first steps at some corners
.option rshunt=1e14

.param vcm = 0.91
.param xdrop = 0.3

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vssa 1
vlogic vddd 0 {vdd}

* balanced decision for the integration time
vclock clocksrc 0 pulse(0 {vdd} 20n 1n 1n 100n 200n)
xclockbuf clocksrc 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vbias bias 0 {vcm}
rbiasp bias inp 1g
rbiasn bias inn 1g
ctopp inp vssa 2.5p
ctopn inn vssa 2.5p
xdut inp inn clk comp vdda vssa comparator
xload comp 0 0 vddd vddd load sky130_fd_sc_hd__inv_1

* core frozen in the integration phase
vhigh high 0 {vdd}
xholdbuf high 0 0 vddd vddd clkhold sky130_fd_sc_hd__buf_2
vinp inphold 0 dc {vcm} ac 1
vinn innhold 0 {vcm}
xcore inphold innhold clkhold outp outn xp xn vdda vssa comparator_strongarm
vxlevel xlevel 0 {vdd-xdrop}
voutlevel outlevel 0 {vdd}
lxp xlevel xp 1
lxn xlevel xn 1
loutp outlevel outp 1
loutn outlevel outn 1

.control
set num_threads=1
save supply clk xdut.outp
tran 0.01n 120n 0 0.1n
meas tran level find v(supply) at=1n
let half = 0.5*level
let leaving = 0.9*level
meas tran clockrise when v(clk)=$&half rise=1
meas tran outputfall when v(xdut.outp)=$&leaving fall=1 from=$&clockrise
let integration_ns = (outputfall - clockrise)*1e9
let top = 0.5/(outputfall - clockrise)
let bottom = top*1e-7
let stop = top*1.000001
echo "integration_ns = $&integration_ns"
let noise_band_mhz = top/1e6
echo "noise_band_mhz = $&noise_band_mhz"

delete all
noise v(xp,xn) vinp dec 100 $&bottom $&stop
setplot noise2
let input_noise_uv = inoise_total*1e6
echo "input_noise_uv = $&input_noise_uv"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
