comparator kick charge drawn from ideal inputs at the clock edge

.include ../cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include ../benches/clock.spice
.param first = 200n
.csparam first = {first}
.param vcm = 0.91

* a fraction of a femtocoulomb is lost in the default tolerances
.option reltol=1e-5 chgtol=1e-18

* supplies
vsupply vdda 0 {vdd}
vground vssa 0 0
vlogic vddd 0 {vdd}

* clock, high for the second half of each period
vclock clocksrc 0 pulse(0 {vdd} {first} 1n 1n {tclk/2-1n} {tclk})
xclockbuf clocksrc 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* ideal inputs, stepped 150 ns before each decision
* decisions: vcm, vcm, 1.5 V against 0.3 V, vcm, 0.3 V against 1.5 V, vcm
vinp inp 0 pwl(0 {vcm}
+ {first+2*tclk-150n} {vcm} {first+2*tclk-149n} 1.5
+ {first+3*tclk-150n} 1.5 {first+3*tclk-149n} {vcm}
+ {first+4*tclk-150n} {vcm} {first+4*tclk-149n} 0.3
+ {first+5*tclk-150n} 0.3 {first+5*tclk-149n} {vcm})
vinn inn 0 pwl(0 {vcm}
+ {first+2*tclk-150n} {vcm} {first+2*tclk-149n} 0.3
+ {first+3*tclk-150n} 0.3 {first+3*tclk-149n} {vcm}
+ {first+4*tclk-150n} {vcm} {first+4*tclk-149n} 1.5
+ {first+5*tclk-150n} 1.5 {first+5*tclk-149n} {vcm})

xdut inp inn clk comp vdda vssa comparator
xload comp 0 0 vddd vddd load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save clk vdda i(vinp) i(vinn) i(vsupply) xdut.outp xdut.outn xdut.xcore.tail
set levels = ( 0.8 0.91 1.0 )
set histories = ( balanced after_high after_low )
let failed = 0
let index = 1
foreach cm cm080 cm091 cm100
  set n = "$&index"
  alterparam vcm = $levels[$n]
  reset
  tran 0.02n 4.3u 0 0.2n

  * supply, and how far the lower output has left its precharge
  let level = -10
  meas tran level find v(vdda) at=1n
  if level < 0
    let failed = failed + 1
    echo "error: no supply level at $cm"
  end
  let low = 0.05*level
  let half = 0.5*level
  let lower = (v(xdut.outp) + v(xdut.outn) - abs(v(xdut.outp) - v(xdut.outn)))/2
  let fall = level - lower
  let drawnp = -i(vinp)
  let drawnn = -i(vinn)

  * the balanced decisions at edges 1, 3 and 5
  foreach k 1 3 5
    let i = ($k + 1)/2
    set i = "$&i"
    set history = $histories[$i]
    let edge = first + $k*tclk
    let near = edge - 20n

    * edge, tail, and the lower output 0.1 V off its precharge
    let tstart = 0
    let tedge = 0
    let vtail = -10
    let rested = -10
    let tleave = 0
    meas tran tstart when v(clk)=$&low rise=1 from=$&near
    meas tran tedge when v(clk)=$&half rise=1 from=$&near
    let before = tstart - 0.2n
    meas tran vtail find v(xdut.xcore.tail) at=$&before
    meas tran rested find fall at=$&tedge
    meas tran tleave when fall=0.1 rise=1 from=$&tedge
    let start = tstart - 1n
    let stop = tedge + tclk/2 - 3n

    * a crossing found outside its own evaluation would give a plausible but wrong charge
    let wrong = (tstart lt near) + (tedge lt tstart) + (tedge gt edge + 5n) + (vtail lt -5)
    let wrong = wrong + (rested lt -5) + (rested gt 0.05) + (tleave lt tedge) + (tleave gt stop)
    if wrong > 0
      let failed = failed + 1
      echo "error: no clean edge, or no output leaving its precharge, at $cm $history"
    else
      * charges from the edge
      let qpleave = 1
      let qnleave = 1
      let qpeval = 1
      let qneval = 1
      meas tran qpleave integ drawnp from=$&start to=$&tleave
      meas tran qnleave integ drawnn from=$&start to=$&tleave
      meas tran qpeval integ drawnp from=$&start to=$&stop
      meas tran qneval integ drawnn from=$&start to=$&stop
      let unmeasured = (qpleave gt 1e-9) + (qnleave gt 1e-9) + (qpeval gt 1e-9) + (qneval gt 1e-9)
      if unmeasured > 0
        let failed = failed + 1
        echo "error: no input charge at $cm $history"
      else
        let q_p_fc = qpleave*1e15
        let q_n_fc = qnleave*1e15
        let q_eval_p_fc = qpeval*1e15
        let q_eval_n_fc = qneval*1e15
        echo "q_p_fc_{$cm}_$history = $&q_p_fc"
        echo "q_n_fc_{$cm}_$history = $&q_n_fc"
        echo "q_eval_p_fc_{$cm}_$history = $&q_eval_p_fc"
        echo "q_eval_n_fc_{$cm}_$history = $&q_eval_n_fc"
        echo "tail_v_{$cm}_$history = $&vtail"
      end
    end
  end

  * energy over the period of the first balanced decision at 0.91 V
  strcmp other $cm cm091
  if $other = 0
    let charge = 1
    let periodstart = first + tclk - 10n
    let periodstop = periodstart + tclk
    meas tran charge integ i(vsupply) from=$&periodstart to=$&periodstop
    if charge > 1e-6
      let failed = failed + 1
      echo "error: no supply charge at $cm"
    else
      let energy_pj = -charge*level*1e12
      echo "energy_pj = $&energy_pj"
    end
  end
  let index = index + 1
end

if failed > 0
  echo "error: $&failed measurements failed"
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
