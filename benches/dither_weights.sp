dither weights, dac steps of the lsb, the dither caps and one msb unit, with b9 settling

.include ../cells/dac.spice
.include ../cells/sampler.spice
.include ../cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tsample = 700n
.param tw = 357n
.param ten = {tsample + 6n}
.param tedge = 1n
.param thold = 40u
.csparam tw = {tw}
.csparam ten = {ten}
.csparam thold = {thold}
.csparam vref_value = {vref}

* supplies and reference
vdda_source vdda_ideal 0 {vdd}
rdda vdda_ideal vdda 1
vddd_source vddd_ideal 0 {vdd}
rddd vddd_ideal vddd 1
rssa vssa 0 1
rssd vssd 0 1
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 20
cref vref 0 100p

* inputs at mid-scale
vinp_source vinp_ideal 0 0.9
rinp vinp_ideal vinp 1k
cinp vinp 0 2p
vinn_source vinn_ideal 0 0.9
rinn vinn_ideal vinn 1k
cinn vinn 0 2p

* phases: track, phi_t falls, phi_s 3 ns later, en 3 ns after that
vphi_t phi_t_in 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
vphi_tb phi_tb_in 0 pwl(0 0 {tsample} 0 {tsample + tedge} {vdd})
vphi_s phi_s_in 0 pwl(0 {vdd} {tsample + 3n} {vdd} {tsample + 3n + tedge} 0)
vphi_sb phi_sb_in 0 pwl(0 0 {tsample + 3n} 0 {tsample + 3n + tedge} {vdd})
ven en_in 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})

* code 512, then b0, each dither bit and b3 alone, then b9 off and on, then off for the hold
* the hold takes every lsb-section bit high, which leaves lsb_p and lsb_n furthest from their
* reset levels, so their reset switches leak most
vb9 b9_in 0 pwl(0 {vdd} {ten + 11 * tw} {vdd} {ten + 11 * tw + tedge} 0 {ten + 13 * tw} 0 {ten + 13 * tw + tedge} {vdd}
+ {ten + 15 * tw} {vdd} {ten + 15 * tw + tedge} 0)
vb0 b0_in 0 pwl(0 0 {ten + tw} 0 {ten + tw + tedge} {vdd} {ten + 2 * tw} {vdd} {ten + 2 * tw + tedge} 0
+ {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd})
vd2 d2_in 0 pwl(0 0 {ten + 3 * tw} 0 {ten + 3 * tw + tedge} {vdd} {ten + 4 * tw} {vdd} {ten + 4 * tw + tedge} 0
+ {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd})
vd1 d1_in 0 pwl(0 0 {ten + 5 * tw} 0 {ten + 5 * tw + tedge} {vdd} {ten + 6 * tw} {vdd} {ten + 6 * tw + tedge} 0
+ {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd})
vd0 d0_in 0 pwl(0 0 {ten + 7 * tw} 0 {ten + 7 * tw + tedge} {vdd} {ten + 8 * tw} {vdd} {ten + 8 * tw + tedge} 0
+ {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd})
vb2 b2_in 0 pwl(0 0 {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd})
vb1 b1_in 0 pwl(0 0 {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd})
vb3 b3_in 0 pwl(0 0 {ten + 9 * tw} 0 {ten + 9 * tw + tedge} {vdd} {ten + 10 * tw} {vdd} {ten + 10 * tw + tedge} 0)

* logic buffers
xbuf_phi_t phi_t_in vssd vssd vddd vddd phi_t sky130_fd_sc_hd__buf_2
xbuf_phi_tb phi_tb_in vssd vssd vddd vddd phi_tb sky130_fd_sc_hd__buf_2
xbuf_phi_s phi_s_in vssd vssd vddd vddd phi_s sky130_fd_sc_hd__buf_2
xbuf_phi_sb phi_sb_in vssd vssd vddd vddd phi_sb sky130_fd_sc_hd__buf_2
xbuf_en en_in vssd vssd vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_b9 b9_in vssd vssd vddd vddd b9 sky130_fd_sc_hd__buf_2
xbuf_b8 vssd vssd vssd vddd vddd b8 sky130_fd_sc_hd__buf_2
xbuf_b7 vssd vssd vssd vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 vssd vssd vssd vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 vssd vssd vssd vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 vssd vssd vssd vddd vddd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 b3_in vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 b2_in vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 b1_in vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 b0_in vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_in vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_in vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_in vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2

xdac top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bn9 bn8 bn7 bn6 bn5 bn4
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0 en phi_t phi_tb vref vdda vssa dac

* next stages: the comparator, idle in reset, and the two samplers
xclk_idle vssd vssd vssd vddd vddd clk_idle sky130_fd_sc_hd__buf_2
xcomparator top_p top_n clk_idle comp vdda vssa comparator
xcomp_load comp vssd vssd vddd vddd comp_b sky130_fd_sc_hd__inv_1
xsample_p vinp bp9 bp8 bp7 bp6 bp5 bp4 phi_s phi_sb vdda vssa sampler
xsample_n vinn bn9 bn8 bn7 bn6 bn5 bn4 phi_s phi_sb vdda vssa sampler

* a 1/8 lsb step is about 0.28 mV, so the tolerances sit well below it (at tt they gave the
* figures of reltol 1e-5, vntol 1e-8 and chgtol 1e-18 in 27 s against 51 s). the sparse solver
* stopped on a too small timestep at the b9 edge of one ss_cold sample, and klu gives the same
* ratios and settling there.
.options klu reltol=3e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
save top_p top_n xdac.lsb_p xdac.lsb_n
let tend = ten + 16 * tw + thold
tran 0.1n $&tend 0 20n
let vdiff = v(top_p) - v(top_n)
let lsb_p = v(xdac.lsb_p)
let lsb_n = v(xdac.lsb_n)
linearize vdiff lsb_p lsb_n

* settled level over the last 55 ns of each window
let level = vector(15)
let k = 0
while k < 15
  let inside = (time ge ten + (k + 1) * tw - 60e-9) and (time le ten + (k + 1) * tw - 5e-9)
  let level[k] = mean(vdiff * inside) / mean(inside)
  let k = k + 1
end

* each step against the mean of the levels either side of it
let step_b0 = level[1] - (level[0] + level[2]) / 2
let step_d2 = level[3] - (level[2] + level[4]) / 2
let step_d1 = level[5] - (level[4] + level[6]) / 2
let step_d0 = level[7] - (level[6] + level[8]) / 2
let step_b3 = level[9] - (level[8] + level[10]) / 2
let half_ratio = step_d2 / (0.5 * step_b0)
let quarter_ratio = step_d1 / (0.25 * step_b0)
let eighth_ratio = step_d0 / (0.125 * step_b0)
let lsb_section_ratio = 8 * step_b0 / step_b3

* one msb unit of 128 moves each top plate by g vref / 128
let top_gain = step_b3 * 64 / vref_value

* b9 falls at window 11 and rises at window 13; the last sample outside 1/16 lsb sets the time
let band = step_b0 / 16
let settle = 0
let k = 11
while k < 15
  let toggle = ten + k * tw
  let inside = (time ge toggle) and (time le toggle + 2 * tw - 5e-9)
  let outside = inside * (abs(vdiff - level[k + 1]) gt band)
  let last = vecmax(outside * time) - toggle
  if last gt settle
    let settle = last
  end
  let k = k + 2
end
let settle_ns = settle * 1e9

* lsb node range, track and conversion
let inside = time le ten + 15 * tw
let lsb_min_v = vecmin(lsb_p * inside + 10 * (1 - inside))
let lsb_min_n = vecmin(lsb_n * inside + 10 * (1 - inside))
if lsb_min_n lt lsb_min_v
  let lsb_min_v = lsb_min_n
end
let lsb_max_v = vecmax(lsb_p * inside)
let lsb_max_n = vecmax(lsb_n * inside)
if lsb_max_n gt lsb_max_v
  let lsb_max_v = lsb_max_n
end

* differential drift over a 40 us hold, as long as the three dither passes, with top_n near
* 1.5 V where its reset switch is least off and the lsb nodes far from their resets
let inside = (time ge ten + 16 * tw - 60e-9) and (time le ten + 16 * tw - 5e-9)
let last = length(vdiff) - 1
let droop_uv = (vdiff[last] - mean(vdiff * inside) / mean(inside)) * 1e6
let hold_drift_lsb = abs(droop_uv * 1e-6 / step_b0)

* a missing step or toggle leaves the figures out, so the rows fail
if step_b0 le 0 or step_b3 le 0 or settle le 0
  echo error: no lsb step or b9 toggle seen
else
  echo half_ratio = $&half_ratio
  echo quarter_ratio = $&quarter_ratio
  echo eighth_ratio = $&eighth_ratio
  echo lsb_section_ratio = $&lsb_section_ratio
  echo top_gain = $&top_gain
  echo settle_ns = $&settle_ns
  echo lsb_min_v = $&lsb_min_v
  echo lsb_max_v = $&lsb_max_v
  echo droop_uv = $&droop_uv
  echo hold_drift_lsb = $&hold_drift_lsb
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc

.end
