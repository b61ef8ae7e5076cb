comparator decision time, energy, kickback, input capacitance and threshold

.include ../cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include clock.spice
.param first = 200n
.param vcm = 0.91
.param small = 10u
.param ramp = 0.1
.param center = 0
.param first_input = 0
.param stepsize = 0

* a 20 uV decision is lost in the default tolerances, so tighten them
.option reltol=1e-5

* supplies, the first with a step for the threshold search
vsupply supply 0 {vdd}
vstep stepped supply pwl(0 0 {first+1n} 0 {first+2n} {stepsize})
rsupply stepped vdda 1
vsupplycap supplycap 0 {vdd}
rsupplycap supplycap vddacap 1
vground ground 0 0
rground ground vssa 1
vlogic vddd 0 {vdd}

* clock, high for the second half of each period
vclock clocksrc 0 pulse(0 {vdd} {first} 1n 1n {tclk/2-1n} {tclk})
xclockbuf clocksrc 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xclockbufcap clocksrc 0 0 vddd vddd clkcap sky130_fd_sc_hd__buf_2

* top plates, stepped through their bottom plates 150 ns before each decision;
* the small inputs are taken about the threshold that the search finds
* decisions: first_input, +20u, -20u, -20u, 1.5 V against 0.3 V both ways, +20u
vbottomp bottomp 0 pwl(0 0
+ {first-150n} 0 {first-149n} {first_input/2}
+ {first+1*tclk-150n} {first_input/2} {first+1*tclk-149n} {center/2+small}
+ {first+2*tclk-150n} {center/2+small} {first+2*tclk-149n} {center/2-small}
+ {first+4*tclk-150n} {center/2-small} {first+4*tclk-149n} {1.5-vcm}
+ {first+5*tclk-150n} {1.5-vcm} {first+5*tclk-149n} {0.3-vcm}
+ {first+6*tclk-150n} {0.3-vcm} {first+6*tclk-149n} {center/2+small})
vbottomn bottomn 0 pwl(0 0
+ {first-150n} 0 {first-149n} {-first_input/2}
+ {first+1*tclk-150n} {-first_input/2} {first+1*tclk-149n} {-center/2-small}
+ {first+2*tclk-150n} {-center/2-small} {first+2*tclk-149n} {-center/2+small}
+ {first+4*tclk-150n} {-center/2+small} {first+4*tclk-149n} {0.3-vcm}
+ {first+5*tclk-150n} {0.3-vcm} {first+5*tclk-149n} {1.5-vcm}
+ {first+6*tclk-150n} {1.5-vcm} {first+6*tclk-149n} {-center/2-small})
rdriverp bottomp platep 100
rdrivern bottomn platen 100
ctopp platep inp 2.5p
ctopn platen inn 2.5p
vbias bias 0 {vcm}
rbiasp bias inp 1e12
rbiasn bias inn 1e12

xdut inp inn clk comp vdda vssa comparator
xload comp 0 0 vddd vddd load sky130_fd_sc_hd__inv_1

* second copy for input capacitance, inp swept up and down by ramp in 120 ns
* each way, late in the reset and late in the evaluation of the second decision
vrampp inpcap 0 pwl(0 {vcm-ramp/2}
+ {first+tclk-300n} {vcm-ramp/2} {first+tclk-180n} {vcm+ramp/2} {first+tclk-60n} {vcm-ramp/2}
+ {first+tclk+100n} {vcm-ramp/2} {first+tclk+220n} {vcm+ramp/2} {first+tclk+340n} {vcm-ramp/2})
vrampn inncap 0 {vcm}
xcap inpcap inncap clkcap compcap vddacap vssa comparator
xloadcap compcap 0 0 vddd vddd loadcap sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* threshold by bisection on the first decision, quiet and with a 50 mV supply step
* 1 ns after the clock edge; loop state is kept in shell variables because every
* tran opens a new plot
save supply comp inp inn
foreach size 0 50m
  set low = -30m
  set high = 30m
  repeat 15
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam first_input = $middle
    alterparam stepsize = $size
    reset
    tran 0.05n 270n 0 0.5n
    meas tran searchlevel find v(supply) at=1n
    meas tran decided find v(comp) at=265n
    let topdifference = v(inp) - v(inn)
    meas tran topdiff find topdifference at=199n
    if decided gt 0.5*searchlevel
      set high = $middle
    else
      set low = $middle
    end
  end
  if $size = 0
    set quiet = "$&topdiff"
    let center = ($low + $high)/2
    set center = "$&center"
  else
    set stepped = "$&topdiff"
  end
end
let offset_mv = $quiet*1e3
let supply_shift_uv = ($stepped - $quiet)*1e6
set offset_mv = "$&offset_mv"
set supply_shift_uv = "$&supply_shift_uv"

* decisions about the threshold
let below = $center - 20u
set below = "$&below"
alterparam center = $center
alterparam first_input = $below
alterparam stepsize = 0
reset
save supply clk comp inp inn i(vsupply) i(vrampp)
tran 0.05n 5.2u 0 0.5n

meas tran level find v(supply) at=1n
let half = 0.5*level
let t1 = 200n + tclk
let t2 = t1 + tclk
let t3 = t2 + tclk

* decision times
let start = t1 - 20n
meas tran rise1 when v(clk)=$&half rise=1 from=$&start
meas tran decided1 when v(comp)=$&half rise=1 from=$&t1
let start = t2 - 20n
meas tran rise2 when v(clk)=$&half rise=1 from=$&start
meas tran decided2 when v(comp)=$&half fall=1 from=$&t2
let decision_rise_ns = (decided1 - rise1)*1e9
let decision_fall_ns = (decided2 - rise2)*1e9
let decision_ns = decision_rise_ns
if decision_fall_ns gt decision_ns
  let decision_ns = decision_fall_ns
end

* every decision, read as the logic would at the falling clock
let wrong_decisions = 0
let k = 0
foreach want 0 1 0 0 1 0 1
  let tread = 200n + k*tclk + 350n
  meas tran got find v(comp) at=$&tread
  let wrong_decisions = wrong_decisions + abs((got gt half) - $want)
  let k = k + 1
end

* comp through the reset after a one and after a zero, against its value at the clock fall
let resetdisturbance = 0
foreach cycle 1 2
  let fall = 200n + $cycle*tclk + 357n
  let held = fall - 2n
  let start = fall
  let stop = fall + 355n
  meas tran heldvalue find v(comp) at=$&held
  meas tran resethigh max v(comp) from=$&start to=$&stop
  meas tran resetlow min v(comp) from=$&start to=$&stop
  let worst = vecmax(abs(resethigh - heldvalue))
  if abs(resetlow - heldvalue) gt worst
    let worst = abs(resetlow - heldvalue)
  end
  if worst gt resetdisturbance
    let resetdisturbance = worst
  end
end
let reset_disturbance_mv = resetdisturbance*1e3

* energy of one full period around a toggling decision
let start = t1 - 10n
let stop = t2 - 10n
meas tran charge integ i(vsupply) from=$&start to=$&stop
let energy_pj = -charge*level*1e12

* kickback on the top plates over the small-input decisions
let start = t1 - 5n
meas tran restp find v(inp) at=$&start
meas tran restn find v(inn) at=$&start
let stop = t1 + 350n
meas tran lowp min v(inp) from=$&t1 to=$&stop
meas tran lown min v(inn) from=$&t1 to=$&stop
meas tran highp max v(inp) from=$&t1 to=$&stop
meas tran highn max v(inn) from=$&t1 to=$&stop
let kickp = vecmax(abs(lowp - restp))
if abs(highp - restp) gt kickp
  let kickp = abs(highp - restp)
end
let kickn = vecmax(abs(lown - restn))
if abs(highn - restn) gt kickn
  let kickn = abs(highn - restn)
end
let kickback_mv = kickp*1e3
if kickn gt kickp
  let kickback_mv = kickn*1e3
end
let kickback_skew_mv = abs(kickp - kickn)*1e3
let differential = v(inp) - v(inn)
meas tran diffpeak max differential from=$&t1 to=$&stop
meas tran difflow min differential from=$&t1 to=$&stop
let kickback_diff_mv = vecmax(abs(diffpeak - (restp - restn)))*1e3
if abs(difflow - (restp - restn))*1e3 gt kickback_diff_mv
  let kickback_diff_mv = abs(difflow - (restp - restn))*1e3
end

* differential charge left on the top plates a period later, with no input step between
let start = t2 - 5n
let stop = t3 - 5n
meas tran before find differential at=$&start
meas tran after find differential at=$&stop
let kickback_memory_uv = abs(after - before)*1e6

* input capacitance, half the difference of the currents on the two slopes cancels leakage
let slope = 0.1/120n
let a = t1 - 290n
let b = t1 - 190n
meas tran resetup avg i(vrampp) from=$&a to=$&b
let a = t1 - 170n
let b = t1 - 70n
meas tran resetdown avg i(vrampp) from=$&a to=$&b
let a = t1 + 110n
let b = t1 + 210n
meas tran evalup avg i(vrampp) from=$&a to=$&b
let a = t1 + 230n
let b = t1 + 330n
meas tran evaldown avg i(vrampp) from=$&a to=$&b
let input_cap_reset_ff = abs(resetdown - resetup)/(2*slope)*1e15
let input_cap_ff = abs(evaldown - evalup)/(2*slope)*1e15
if input_cap_reset_ff gt input_cap_ff
  let input_cap_ff = input_cap_reset_ff
end

echo "decision_ns = $&decision_ns"
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "reset_disturbance_mv = $&reset_disturbance_mv"
echo "energy_pj = $&energy_pj"
echo "kickback_mv = $&kickback_mv"
echo "kickback_skew_mv = $&kickback_skew_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_memory_uv = $&kickback_memory_uv"
echo "input_cap_ff = $&input_cap_ff"
echo "input_cap_reset_ff = $&input_cap_reset_ff"

echo "offset_mv = $offset_mv"
echo "supply_shift_uv = $supply_shift_uv"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
