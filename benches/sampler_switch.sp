sampler switch: on-resistance, terminal stress, tracking, hold and power

.include ../cells/sampler.spice
.include ../cells/nonoverlap.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* frame timing, 1.4 MHz clock, three clocks of track in a fourteen-clock frame
.include clock.spice
.param ttrack = {3*tclk}
.param frame = {14*tclk}
.param t1 = {ttrack}
.param t2 = {t1 + frame}
.param t3 = {t2 + frame}
.param t4 = {t3 + frame}
.param t5 = {t4 + frame}
.param ramp = 100n
.param gap = 5n
* the drivers take their plates once en would rise, two phase-generator delays after
* track falls (about 40 ns at ss_cold)
.param lag = 60n

* supplies, ramped from zero so that the bootstrap capacitor starts empty
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 1
vlogic logic 0 pwl(0 0 {ramp} {vdd})
rlogic logic vddd 1
rground vssa 0 1
vreference reference 0 pwl(0 0 {ramp} {vref})
rreference reference vref 20
cvref vref 0 100p

* input source
* full-scale steps at the start of tracks 1 to 4, moves across the range during hold,
* and a mid-scale sample last
vsource source 0 pwl(0 0 {ramp} 0.3 {t1} 0.3 {t1+1n} 1.5
+ {t1+ttrack+2.5u} 1.5 {t1+ttrack+2.5u+1n} 0.3 {t1+ttrack+5u} 0.3 {t1+ttrack+5u+1n} 1.5
+ {t2} 1.5 {t2+1n} 0.3
+ {t2+ttrack+2.5u} 0.3 {t2+ttrack+2.5u+1n} 1.5 {t2+ttrack+5u} 1.5 {t2+ttrack+5u+1n} 0.3
+ {t3} 0.3 {t3+1n} 1.5
+ {t3+ttrack+2.5u} 1.5 {t3+ttrack+2.5u+1n} 0.3 {t3+ttrack+5u} 0.3 {t3+ttrack+5u+1n} 1.5
+ {t4} 1.5 {t4+1n} 0.3
+ {t4+ttrack+2.5u} 0.3 {t4+ttrack+2.5u+1n} 1.5 {t4+ttrack+5u} 1.5 {t4+ttrack+5u+1n} 0.3
+ {t5} 0.3 {t5+1n} 0.9)
rsource source vin 1k
cpin vin 0 2p

* phases from the phase generator on vdda, as in the converter, with a supply source of its own
* track and convert come from the logic through kit buffers on vddd
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclock clock_source clk 50
vtrack track_in 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+ttrack} {vdd} {t1+ttrack+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+ttrack} {vdd} {t2+ttrack+1n} 0
+ {t3} 0 {t3+1n} {vdd} {t3+ttrack} {vdd} {t3+ttrack+1n} 0
+ {t4} 0 {t4+1n} {vdd} {t4+ttrack} {vdd} {t4+ttrack+1n} 0
+ {t5} 0 {t5+1n} {vdd} {t5+ttrack} {vdd} {t5+ttrack+1n} 0)
vconvert convert_in 0 pwl(0 0 {t1+ttrack} 0 {t1+ttrack+1n} {vdd} {t2-tclk} {vdd} {t2-tclk+1n} 0
+ {t2+ttrack} 0 {t2+ttrack+1n} {vdd} {t3-tclk} {vdd} {t3-tclk+1n} 0
+ {t3+ttrack} 0 {t3+ttrack+1n} {vdd} {t4-tclk} {vdd} {t4-tclk+1n} 0
+ {t4+ttrack} 0 {t4+ttrack+1n} {vdd} {t5-tclk} {vdd} {t5-tclk+1n} 0)
xbuffer_track track_in vssa vssa vddd vddd track sky130_fd_sc_hd__buf_2
xbuffer_convert convert_in vssa vssa vddd vddd convert sky130_fd_sc_hd__buf_2
vphases_supply phases_supply 0 pwl(0 0 {ramp} {vdd})
rphases_supply phases_supply phases_vdda 1
xphases track convert clk phi_t phi_tb phi_s phi_sb en clk_cmp phases_vdda vssa nonoverlap

* route to both samplers, and the other phases loaded as by the dac and the comparator (estimates)
cwire_s phi_s vssa 20f
cwire_sb phi_sb vssa 20f
cload_t phi_t vssa 20f
cload_tb phi_tb vssa 30f
cload_en en vssa 60f
cload_cmp clk_cmp vssa 40f

* device under test
xs vin out9 out8 out7 out6 out5 out4 phi_s phi_sb vdda vssa sampler

* plate load, top plates at vref as in track
xplate9 vref out9 sky130_fd_pr__cap_mim_m3_1 w=25.05 l=25.05
xplate8 vref out8 sky130_fd_pr__cap_mim_m3_1 w=17.669 l=17.669
xplate7 vref out7 sky130_fd_pr__cap_mim_m3_1 w=12.45 l=12.45
xplate6 vref out6 sky130_fd_pr__cap_mim_m3_1 w=8.76 l=8.76
xplate5 vref out5 sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
xplate4 vref out4 sky130_fd_pr__cap_mim_m3_1 w=4.305 l=4.305

* bottom-plate wiring, 1 fF a unit and 3 fF of route (estimate)
cwire9 out9 vssa 67f
cwire8 out8 vssa 35f
cwire7 out7 vssa 19f
cwire6 out6 vssa 11f
cwire5 out5 vssa 7f
cwire4 out4 vssa 5f

* bit drivers as in the dac, tri-state in track
* group a holds bits 9, 7 and 5, group b bits 8, 6 and 4, and every hold sends the two groups
* to opposite rails, so each net starts a track from 0 V and from vref
vdown_a down_a_in 0 pwl(0 0 {ramp} {vdd} {t1-gap} {vdd} {t1-gap+1n} 0
+ {t3+ttrack+lag} 0 {t3+ttrack+lag+1n} {vdd} {t4-gap} {vdd} {t4-gap+1n} 0
+ {t4+ttrack+lag} 0 {t4+ttrack+lag+1n} {vdd} {t5-gap} {vdd} {t5-gap+1n} 0)
vup_a up_a_in 0 pwl(0 0 {ramp} {vdd} {t1+ttrack+lag} {vdd} {t1+ttrack+lag+1n} 0 {t2-gap} 0 {t2-gap+1n} {vdd}
+ {t2+ttrack+lag} {vdd} {t2+ttrack+lag+1n} 0 {t3-gap} 0 {t3-gap+1n} {vdd}
+ {t5+ttrack+lag} {vdd} {t5+ttrack+lag+1n} 0)
vdown_b down_b_in 0 pwl(0 0 {t1+ttrack+lag} 0 {t1+ttrack+lag+1n} {vdd} {t2-gap} {vdd} {t2-gap+1n} 0
+ {t2+ttrack+lag} 0 {t2+ttrack+lag+1n} {vdd} {t3-gap} {vdd} {t3-gap+1n} 0
+ {t5+ttrack+lag} 0 {t5+ttrack+lag+1n} {vdd})
vup_b up_b_in 0 pwl(0 0 {t1-gap} 0 {t1-gap+1n} {vdd}
+ {t3+ttrack+lag} {vdd} {t3+ttrack+lag+1n} 0 {t4-gap} 0 {t4-gap+1n} {vdd}
+ {t4+ttrack+lag} {vdd} {t4+ttrack+lag+1n} 0 {t5-gap} 0 {t5-gap+1n} {vdd})
xbuffer_down_a down_a_in vssa vssa vddd vddd down_a sky130_fd_sc_hd__buf_2
xbuffer_up_a up_a_in vssa vssa vddd vddd up_a sky130_fd_sc_hd__buf_2
xbuffer_down_b down_b_in vssa vssa vddd vddd down_b sky130_fd_sc_hd__buf_2
xbuffer_up_b up_b_in vssa vssa vddd vddd up_b sky130_fd_sc_hd__buf_2
xup9 out9 up_a vref vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown9 out9 down_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup8 out8 up_b vref vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown8 out8 down_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup7 out7 up_a vref vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown7 out7 down_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup6 out6 up_b vref vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown6 out6 down_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup5 out5 up_a vref vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown5 out5 down_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup4 out4 up_b vref vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdown4 out4 down_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* on-resistance probe
* a second sampler, which is also the other side's load on the phases, sees a slow input ramp
* in the second track phase with all six outputs forced 10 mV below it. the summed current
* gives the parallel on-resistance.
vprobe_supply probe_supply 0 pwl(0 0 {ramp} {vdd})
rprobe_supply probe_supply probe_vdda 1
vprobe probe_in 0 pwl(0 0 {ramp} 0.25 {t2+100n} 0.25 {t2+ttrack-100n} 1.55)
xprobe probe_in probe_out probe_out probe_out probe_out probe_out probe_out phi_s phi_sb probe_vdda vssa sampler
eprobe probe_force 0 vol='v(probe_in)-0.01'
vmeter probe_force probe_out 0
bresistance resistance 0 v='0.01/(abs(i(vmeter))+1e-15)'

.save v(vin) v(source) v(out9) v(out8) v(out7) v(out6) v(out5) v(out4) v(phi_s) v(phi_sb) v(vdda) v(vssa)
+ v(xs.gate) v(xs.top) v(xs.bottom) v(xs.control) v(xs.kick) v(xs.guard) v(xs.release) v(xs.starve)
+ v(xs.pstarve) v(probe_in) v(resistance) vsupply#branch vsource#branch
.csparam vdd_value = {vdd}
.csparam ttrack_value = {ttrack}
.csparam t1_value = {t1}
.csparam t2_value = {t2}
.csparam t3_value = {t3}
.csparam t4_value = {t4}
.csparam t5_value = {t5}
* a tight truncation tolerance keeps edge overshoot from being read off coarse steps
.option trtol=1
.tran 1n {t5+ttrack+200n} 0 10n uic

.control
set num_threads=1
run
define hi(p,q) (p+q+abs(p-q))/2
define lo(p,q) (p+q-abs(p-q))/2
define spread3(p,q,r) hi(hi(p,q),r)-lo(lo(p,q),r)
define spread4(p,q,r,s) hi(hi(p,q),hi(r,s))-lo(lo(p,q),lo(r,s))
let missing = 0

* on-resistance over vin 0.3 to 1.5 V
let t_low = -1
let t_high = -1
meas tran t_low when v(probe_in)=0.3 rise=1
meas tran t_high when v(probe_in)=1.5 rise=1
if t_low < 0 or t_high < 0
  let missing = missing + 1
end
let ron_max = -1
meas tran ron_max max v(resistance) from=$&t_low to=$&t_high
if ron_max < 0
  let missing = missing + 1
end

* terminal stress of every device, once the supplies are up
let vin = v(vin)
let g = v(xs.gate)
let t = v(xs.top)
let b = v(xs.bottom)
let z = v(xs.control)
let k = v(xs.kick)
let x = v(xs.guard)
let r = v(xs.release)
let n = v(xs.starve)
let p = v(xs.pstarve)
let ps = v(phi_s)
let psb = v(phi_sb)
let vd = v(vdda)
let vs = v(vssa)
let awake = time gt 200e-9
let stress = vecmax(awake * spread4(v(out9), g, vin, b))
foreach bit 8 7 6 5 4
  let stress = hi(stress, vecmax(awake * spread4(v(out$bit), g, vin, b)))
end
let stress = hi(stress, vecmax(awake * abs(t - b)))
let stress = hi(stress, vecmax(awake * spread3(vin, g, b)))
let stress = hi(stress, vecmax(awake * spread3(b, psb, vs)))
let stress = hi(stress, vecmax(awake * spread3(b, r, vs)))
let stress = hi(stress, vecmax(awake * spread4(r, ps, p, vd)))
let stress = hi(stress, vecmax(awake * spread3(p, vs, vd)))
let stress = hi(stress, vecmax(awake * spread4(r, ps, n, vs)))
let stress = hi(stress, vecmax(awake * spread3(n, vd, vs)))
let stress = hi(stress, vecmax(awake * abs(r - vs)))
let stress = hi(stress, vecmax(awake * abs(n - vs)))
let stress = hi(stress, vecmax(awake * abs(p - vd)))
let stress = hi(stress, vecmax(awake * spread3(t, g, vd)))
let stress = hi(stress, vecmax(awake * spread3(g, z, t)))
let stress = hi(stress, vecmax(awake * spread3(z, g, b)))
let stress = hi(stress, vecmax(awake * spread3(z, g, t)))
let stress = hi(stress, vecmax(awake * spread4(z, vd, k, b)))
let stress = hi(stress, vecmax(awake * spread3(k, ps, b)))
let stress = hi(stress, vecmax(awake * spread4(g, vd, x, b)))
let stress = hi(stress, vecmax(awake * spread3(x, psb, b)))
let stress = hi(stress, vecmax(awake * spread3(x, psb, vd)))

* boosted gate against every terminal of the switches, and across the pass device and the guard
let boosted = vecmax(awake * hi(abs(g - vin), abs(g - b)))
foreach bit 9 8 7 6 5 4
  let boosted = hi(boosted, vecmax(awake * abs(g - v(out$bit))))
end
let boosted = hi(boosted, vecmax(awake * hi(abs(z - t), abs(z - g))))
let boosted = hi(boosted, vecmax(awake * hi(hi(abs(vd - g), abs(vd - x)), abs(vd - b))))

* tracking error at the end of each track phase, and the bootstrap charge at its start
let track_error = 0
let boot_ready = 10
foreach start t1_value t2_value t3_value t4_value t5_value
  let t_end = $start + ttrack_value - 2e-9
  let t_begin = $start - 1e-9
  let source_end = -10
  meas tran source_end find v(source) at=$&t_end
  if source_end < -5
    let missing = missing + 1
  end
  foreach bit 9 8 7 6 5 4
    let out_end = -10
    meas tran out_end find v(out$bit) at=$&t_end
    if out_end < -5
      let missing = missing + 1
    end
    let track_error = hi(track_error, abs(out_end - source_end))
  end
  let top_begin = -10
  let bottom_begin = -10
  meas tran top_begin find v(xs.top) at=$&t_begin
  meas tran bottom_begin find v(xs.bottom) at=$&t_begin
  if top_begin < -5 or bottom_begin < -5
    let missing = missing + 1
  end
  let boot_ready = lo(boot_ready, top_begin - bottom_begin)
end

* switch turn-off, from the falling sampling phase until the gate is below vin
let off_delay = 0
let half = vdd_value / 2
foreach start t1_value t2_value t3_value t4_value t5_value
  let t_fall = $start + ttrack_value
  let fall_at = -1
  let gate_at = -1
  meas tran fall_at when v(phi_s)=$&half fall=1 from=$&t_fall
  meas tran gate_at when v(xs.gate)=v(vin) fall=1 from=$&t_fall
  if fall_at < 0 or gate_at < 0
    let missing = missing + 1
  end
  let off_delay = hi(off_delay, gate_at - fall_at)
  let open_$start = fall_at
end

* hold, from 20 ns after the sampling phase falls: gate against the lowest switch terminal,
* and input leakage when settled
let low = lo(lo(lo(v(out9), v(out8)), lo(v(out7), v(out6))), lo(lo(v(out5), v(out4)), vin))
let hold = (time gt 200e-9) * (time lt (t1_value - 2e-9))
let hold = hold + (time gt (open_t1_value + 20e-9)) * (time lt (t2_value - 2e-9))
let hold = hold + (time gt (open_t2_value + 20e-9)) * (time lt (t3_value - 2e-9))
let hold = hold + (time gt (open_t3_value + 20e-9)) * (time lt (t4_value - 2e-9))
let hold = hold + (time gt (open_t4_value + 20e-9)) * (time lt (t5_value - 2e-9))
let hold_vgs = vecmax((g - low) * hold - 10 * (1 - hold))
let hold_leak = 0
foreach start t1_value t2_value t3_value t4_value
  foreach offset 2.5e-6 5e-6
    let t_quiet = $start + ttrack_value + $offset - 2e-9
    let leak = -1
    meas tran leak find i(vsource) at=$&t_quiet
    if leak < -0.5
      let missing = missing + 1
    end
    let hold_leak = hi(hold_leak, abs(leak))
  end
end

* vdda power over three whole frames
let supply_average = 1
meas tran supply_average avg i(vsupply) from=$&t2_value to=$&t5_value
if supply_average > 0.5
  let missing = missing + 1
end

if missing > 0
  echo "error: $&missing measures found no event"
else
  echo "ron_max_ohm = $&ron_max"
  echo "max_stress_v = $&stress"
  echo "boosted_stress_v = $&boosted"
  let track_error_mv = 1000 * track_error
  echo "track_error_mv = $&track_error_mv"
  let power_uw = -1e6 * vdd_value * supply_average
  echo "power_uw = $&power_uw"
  let boot_ready_pct = 100 * boot_ready / vdd_value
  echo "boot_ready_pct = $&boot_ready_pct"
  let off_delay_ns = 1e9 * off_delay
  echo "off_delay_ns = $&off_delay_ns"
  echo "hold_vgs_max_v = $&hold_vgs"
  let hold_leak_na = 1e9 * hold_leak
  echo "hold_leak_na = $&hold_leak_na"
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
