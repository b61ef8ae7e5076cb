* comparator block run of the model, included by lepdithersar.blocks after the models and cells
* the threshold by bisection on one decision, then the input noise, an estimate from .noise as in
* the comparator_noise bench

.include clock.spice
.param first = 200n
.param vcm = 0.91
.param first_input = 0
.param xdrop = 0.3

* a 20 uV decision is lost in the default tolerances
.option reltol=1e-5

* supplies
vsupply supply 0 {vdd}
rsupply supply vdda 1
vground ground 0 0
rground ground vssa 1
vlogic vddd 0 {vdd}

* clock, high for the second half of each period
vclock clocksrc 0 pulse(0 {vdd} {first} 1n 1n {tclk/2-1n} {tclk})
xclockbuf clocksrc 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* top plates stepped through their bottom plates 150 ns before the decision
vbottomp bottomp 0 pwl(0 0 {first-150n} 0 {first-149n} {first_input/2})
vbottomn bottomn 0 pwl(0 0 {first-150n} 0 {first-149n} {-first_input/2})
rdriverp bottomp platep 100
rdrivern bottomn platen 100
ctopp platep inp 2.5p
ctopn platen inn 2.5p
vbias bias 0 {vcm}
rbiasp bias inp 1e12
rbiasn bias inn 1e12
xdut inp inn clk comp vdda vssa comparator
xload comp 0 0 vddd vddd load sky130_fd_sc_hd__inv_1

* core frozen in the integration phase, for .noise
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

* threshold: comp high means inp - inn lies above it; every tran opens a new plot, so the
* bounds live in shell variables
save supply comp inp inn xdut.outp
set low = -30m
set high = 30m
repeat 16
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam first_input = $middle
  reset
  tran 0.05n 520n 0 0.5n
  meas tran searchlevel find v(supply) at=1n
  meas tran decided find v(comp) at=515n
  let topdifference = v(inp) - v(inn)
  meas tran topdiff find topdifference at=199n
  if decided gt 0.5*searchlevel
    set high = $middle
  else
    set low = $middle
  end
end
let threshold_v = topdiff
echo "threshold_v = $&threshold_v"

* integration time of a balanced decision sets the noise band, 1/(2T)
let half = 0.5*searchlevel
let leaving = 0.9*searchlevel
meas tran clockrise when v(clk)=$&half rise=1 from=150n
meas tran outputfall when v(xdut.outp)=$&leaving fall=1 from=$&clockrise
let top = 0.5/(outputfall - clockrise)
let bottom = top*1e-7
let stop = top*1.000001
delete all
noise v(xp,xn) vinp dec 100 $&bottom $&stop
setplot noise2
let noise_v = inoise_total
echo "noise_v = $&noise_v"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
