track leak, sampled bottom-plate error at the top of the input range

.include ../cells/dac.spice
.include ../cells/sampler.spice
.include ../cells/nonoverlap.spice
.include ../cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include clock.spice
.param ttrack = {3*tclk}
.param t1 = {2*tclk}
.param t2 = {t1 + ttrack + 4*tclk}
.param ramp = 100n
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam ttrack = {ttrack}
.csparam vdd_value = {vdd}
.csparam vref_value = {vref}

* supplies and reference
vdda_source vdda_ideal 0 pwl(0 0 {ramp} {vdd})
rdda vdda_ideal vdda 1
vddd_source vddd_ideal 0 pwl(0 0 {ramp} {vdd})
rddd vddd_ideal vddd 1
rssa vssa 0 1
rssd vssd 0 1
vref_source vref_ideal 0 pwl(0 0 {ramp} {vref})
rref vref_ideal vref 20
cref vref 0 100p

* input at the top of the range, +1.2 V differential
vinp_source vinp_ideal 0 1.5
rinp vinp_ideal vinp 1k
cinp vinp 0 2p
vinn_source vinn_ideal 0 0.3
rinn vinn_ideal vinn 1k
cinn vinn 0 2p

* two tracks; in the hold between them the plates sit at code 0, so the second track
* starts with the p plates at vssa
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclock clock_source clk 50
vtrack track_in 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {t1+ttrack} {vdd} {t1+ttrack+1n} 0
+ {t2} 0 {t2+1n} {vdd} {t2+ttrack} {vdd} {t2+ttrack+1n} 0)
vconvert convert_in 0 pwl(0 0 {t1+ttrack} 0 {t1+ttrack+1n} {vdd} {t2-tclk} {vdd} {t2-tclk+1n} 0)
xbuffer_track track_in vssd vssd vddd vddd track sky130_fd_sc_hd__buf_2
xbuffer_convert convert_in vssd vssd vddd vddd convert sky130_fd_sc_hd__buf_2
xphases track convert clk phi_t phi_tb phi_s phi_sb en clk_cmp vdda vssa nonoverlap

* bit inputs low
xbuf_b9 vssd vssd vssd vddd vddd b9 sky130_fd_sc_hd__buf_2
xbuf_b8 vssd vssd vssd vddd vddd b8 sky130_fd_sc_hd__buf_2
xbuf_b7 vssd vssd vssd vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 vssd vssd vssd vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 vssd vssd vssd vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 vssd vssd vssd vddd vddd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 vssd vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 vssd vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 vssd vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 vssd vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbuf_d2 vssd vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuf_d1 vssd vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuf_d0 vssd vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2

xdac top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bn9 bn8 bn7 bn6 bn5 bn4
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0 en phi_t phi_tb vref vdda vssa dac

* next stages, as in the converter
xsample_p vinp bp9 bp8 bp7 bp6 bp5 bp4 phi_s phi_sb vdda vssa sampler
xsample_n vinn bn9 bn8 bn7 bn6 bn5 bn4 phi_s phi_sb vdda vssa sampler
xcomparator top_p top_n clk_cmp comp vdda vssa comparator
xcomp_load comp vssd vssd vddd vddd comp_b sky130_fd_sc_hd__inv_1

* wire loads between blocks, estimated as in the converter
cwclk clk_cmp vssa 10f
cwphis phi_s vssa 20f
cwphisb phi_sb vssa 20f
cwen en vssa 20f
cwt phi_t vssa 10f
cwtb phi_tb vssa 10f

* the error sought is below 0.1 mV
.options reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
set num_threads=1
save vinp vinn vinp_ideal vinn_ideal bp9 bp8 bp7 bp6 bp5 bp4 bn9 bn8 bn7 bn6 bn5 bn4 phi_s
+ i(vref_source) i(vinp_source)
let tend = t2 + ttrack + 100e-9
tran 1n $&tend 0 10n

* plates and inputs 5 ns before track falls, the switches still on
let missing = 0
let error_mv = 0
let error_signed_mv = 0
foreach start t1 t2
  let t_end = $start + ttrack - 5e-9
  let phase = -1
  meas tran phase find v(phi_s) at=$&t_end
  if phase < 0.5 * vdd_value
    let missing = missing + 1
  end
  let weighted_p = 0
  let weighted_n = 0
  let weight = 64
  foreach bit 9 8 7 6 5 4
    let plate_p = -10
    let plate_n = -10
    meas tran plate_p find v(bp$bit) at=$&t_end
    meas tran plate_n find v(bn$bit) at=$&t_end
    if plate_p < -5 or plate_n < -5
      let missing = missing + 1
    end
    let weighted_p = weighted_p + weight * plate_p / 126
    let weighted_n = weighted_n + weight * plate_n / 126
    let weight = weight / 2
  end
  let source_p = -10
  let source_n = -10
  meas tran source_p find v(vinp_ideal) at=$&t_end
  meas tran source_n find v(vinn_ideal) at=$&t_end
  if source_p < -5 or source_n < -5
    let missing = missing + 1
  end
  let sampled_mv = 1000 * ((weighted_p - weighted_n) - (source_p - source_n))
  if abs(sampled_mv) > error_mv
    let error_mv = abs(sampled_mv)
    let error_signed_mv = sampled_mv
  end
  let side_p_mv = 1000 * (weighted_p - source_p)
  let side_n_mv = 1000 * (weighted_n - source_n)
end

* reference current over the second track
let track_start = t2 + 100e-9
let track_stop = t2 + ttrack - 5e-9
let reference_ua = 0
meas tran reference_ua avg i(vref_source) from=$&track_start to=$&track_stop

if missing > 0
  echo "error: $&missing measures found no event"
else
  echo "error_mv = $&error_mv"
  echo "error_signed_mv = $&error_signed_mv"
  let error_lsb = error_mv / (1000 * vref_value / 504)
  echo "error_lsb = $&error_lsb"
  echo "side_p_mv = $&side_p_mv"
  echo "side_n_mv = $&side_n_mv"
  let reference_ua = -1e6 * reference_ua
  echo "reference_ua = $&reference_ua"
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
