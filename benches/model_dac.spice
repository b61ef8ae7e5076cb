* dac block run of the model, included by lepdithersar.blocks after the models and cells
* a mid-scale sample, code 512, then each bit and dither weight toggled alone: every toggle
* window sits between two windows at code 512, which cancel the slow drift of the held plates

.param tsample = 700n
.param tw = 150n
.param ten = {tsample + 6n}
.param tedge = 1n
.csparam tw = {tw}
.csparam ten = {ten}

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

* phases as the phase generator orders them
vphi_t phi_t_in 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
vphi_tb phi_tb_in 0 pwl(0 0 {tsample} 0 {tsample + tedge} {vdd})
vphi_s phi_s_in 0 pwl(0 {vdd} {tsample + 3n} {vdd} {tsample + 3n + tedge} 0)
vphi_sb phi_sb_in 0 pwl(0 0 {tsample + 3n} 0 {tsample + 3n + tedge} {vdd})
ven en_in 0 pwl(0 0 {ten} 0 {ten + tedge} {vdd})

* toggles: b9 falls in window 1, then b8 .. b0, d2, d1, d0 rise alone in windows 3, 5, .. 25
vb9 b9_in 0 pwl(0 {vdd} {ten + tw} {vdd} {ten + tw + tedge} 0 {ten + 2 * tw} 0 {ten + 2 * tw + tedge} {vdd})
vb8 b8_in 0 pwl(0 0 {ten + 3 * tw} 0 {ten + 3 * tw + tedge} {vdd} {ten + 4 * tw} {vdd} {ten + 4 * tw + tedge} 0)
vb7 b7_in 0 pwl(0 0 {ten + 5 * tw} 0 {ten + 5 * tw + tedge} {vdd} {ten + 6 * tw} {vdd} {ten + 6 * tw + tedge} 0)
vb6 b6_in 0 pwl(0 0 {ten + 7 * tw} 0 {ten + 7 * tw + tedge} {vdd} {ten + 8 * tw} {vdd} {ten + 8 * tw + tedge} 0)
vb5 b5_in 0 pwl(0 0 {ten + 9 * tw} 0 {ten + 9 * tw + tedge} {vdd} {ten + 10 * tw} {vdd} {ten + 10 * tw + tedge} 0)
vb4 b4_in 0 pwl(0 0 {ten + 11 * tw} 0 {ten + 11 * tw + tedge} {vdd} {ten + 12 * tw} {vdd} {ten + 12 * tw + tedge} 0)
vb3 b3_in 0 pwl(0 0 {ten + 13 * tw} 0 {ten + 13 * tw + tedge} {vdd} {ten + 14 * tw} {vdd} {ten + 14 * tw + tedge} 0)
vb2 b2_in 0 pwl(0 0 {ten + 15 * tw} 0 {ten + 15 * tw + tedge} {vdd} {ten + 16 * tw} {vdd} {ten + 16 * tw + tedge} 0)
vb1 b1_in 0 pwl(0 0 {ten + 17 * tw} 0 {ten + 17 * tw + tedge} {vdd} {ten + 18 * tw} {vdd} {ten + 18 * tw + tedge} 0)
vb0 b0_in 0 pwl(0 0 {ten + 19 * tw} 0 {ten + 19 * tw + tedge} {vdd} {ten + 20 * tw} {vdd} {ten + 20 * tw + tedge} 0)
vd2 d2_in 0 pwl(0 0 {ten + 21 * tw} 0 {ten + 21 * tw + tedge} {vdd} {ten + 22 * tw} {vdd} {ten + 22 * tw + tedge} 0)
vd1 d1_in 0 pwl(0 0 {ten + 23 * tw} 0 {ten + 23 * tw + tedge} {vdd} {ten + 24 * tw} {vdd} {ten + 24 * tw + tedge} 0)
vd0 d0_in 0 pwl(0 0 {ten + 25 * tw} 0 {ten + 25 * tw + tedge} {vdd} {ten + 26 * tw} {vdd} {ten + 26 * tw + tedge} 0)

* logic buffers
xbuf_phi_t phi_t_in vssd vssd vddd vddd phi_t sky130_fd_sc_hd__buf_2
xbuf_phi_tb phi_tb_in vssd vssd vddd vddd phi_tb sky130_fd_sc_hd__buf_2
xbuf_phi_s phi_s_in vssd vssd vddd vddd phi_s sky130_fd_sc_hd__buf_2
xbuf_phi_sb phi_sb_in vssd vssd vddd vddd phi_sb sky130_fd_sc_hd__buf_2
xbuf_en en_in vssd vssd vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_b9 b9_in vssd vssd vddd vddd b9 sky130_fd_sc_hd__buf_2
xbuf_b8 b8_in vssd vssd vddd vddd b8 sky130_fd_sc_hd__buf_2
xbuf_b7 b7_in vssd vssd vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 b6_in vssd vssd vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 b5_in vssd vssd vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 b4_in vssd vssd vddd vddd b4 sky130_fd_sc_hd__buf_2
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

* a 1/8 lsb step is about 0.28 mV at the top plates and bit 9 about 1.2 V. these tolerances
* gave every step of reltol 1e-5, vntol 1e-8 and chgtol 1e-18 to six digits at tt, in 24 s
* instead of 66 s
.options klu reltol=3e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16

.control
set num_threads=1
save top_p top_n
let tend = ten + 27 * tw
tran 0.1n $&tend 0 20n
let vdiff = v(top_p) - v(top_n)
let vcommon = (v(top_p) + v(top_n)) / 2
linearize vdiff vcommon

* settled level over the last 55 ns of each window
let level = vector(27)
let k = 0
while k < 27
  let inside = (time ge ten + (k + 1) * tw - 60e-9) and (time le ten + (k + 1) * tw - 5e-9)
  let level[k] = mean(vdiff * inside) / mean(inside)
  let k = k + 1
end

* each step against the mean of the windows at code 512 either side; b9 falls, the rest rise
let step = vector(13)
let step[0] = (level[0] + level[2]) / 2 - level[1]
let k = 1
while k < 13
  let step[k] = level[2 * k + 1] - (level[2 * k] + level[2 * k + 2]) / 2
  let k = k + 1
end
let base = level[0]
echo "base = $&base"
let k = 0
foreach name b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0
  let value = step[k]
  echo "step_$name = $&value"
  let k = k + 1
end

* common mode of the top plates at code 512, where the comparator decides first
let inside = (time ge ten + tw - 60e-9) and (time le ten + tw - 5e-9)
let common = mean(vcommon * inside) / mean(inside)
echo "top_common_v = $&common"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
