* dc-code run, included after the converter circuit by dc_codes.sp and by lepdithersar.agreement
* frame 0 settles the converter, frames 1 to 8 convert the inputs
* each new input is applied in the previous frame, after its sample
* frame k samples at clock 14k + 4 and registers its code at clock 14k + 14, so the run stops
* just after frame 8's code, with no conversion beyond it
* the inputs sit at the centres of codes 12 + 143 k, (code - 511.5) vref/504, away from every edge
vdiff vd_src 0 pwl(0 -1.189286 {20*tclk} -1.189286 {20*tclk+20n} -0.848810
+ {34*tclk} -0.848810 {34*tclk+20n} -0.508333 {48*tclk} -0.508333 {48*tclk+20n} -0.167857
+ {62*tclk} -0.167857 {62*tclk+20n} 0.172619 {76*tclk} 0.172619 {76*tclk+20n} 0.513095
+ {90*tclk} 0.513095 {90*tclk+20n} 0.853571 {104*tclk} 0.853571 {104*tclk+20n} 1.194048)
vmode mode_src 0 0
vripple ripple 0 0

.control
set num_threads=1
save v(code) v(vd_src) v(xadc.xcore.xdac.lsb_p) v(xadc.xcore.xdac.lsb_n) v(xadc.top_p) v(xadc.top_n)
let t_stop = 127.2*tclk
tran 2n $&t_stop 0 20n
let top_difference = v(xadc.top_p) - v(xadc.top_n)
let k = 1
while k <= 8
  let t_sample = (14*k + 4)*tclk
  let t_read = (14*k + 15)*tclk
  let input = -9
  let code_read = -1
  meas tran input find v(vd_src) at=$&t_sample
  meas tran code_read find v(code) at=$&t_read
  echo "input_$&k = $&input"
  echo "code_$&k = $&code_read"

  * residue: the dac holds the decided code in the clock after decision 10, with the comparator
  * in reset as in the dac block run
  let t_held = (14*k + 14.6)*tclk
  let t_track = (14*k + 14.95)*tclk
  let residue = -9
  meas tran residue avg top_difference from=$&t_held to=$&t_track
  echo "residue_$&k = $&residue"
  let k = k + 1
end
meas tran lsb_p_min min v(xadc.xcore.xdac.lsb_p) from=10u to=$&t_stop
meas tran lsb_p_max max v(xadc.xcore.xdac.lsb_p) from=10u to=$&t_stop
meas tran lsb_n_min min v(xadc.xcore.xdac.lsb_n) from=10u to=$&t_stop
meas tran lsb_n_max max v(xadc.xcore.xdac.lsb_n) from=10u to=$&t_stop
compose lsb_low values $&lsb_p_min $&lsb_n_min
compose lsb_high values $&lsb_p_max $&lsb_n_max
let lsb_min_v = vecmin(lsb_low)
let lsb_max_v = vecmax(lsb_high)
echo "lsb_min_v = $&lsb_min_v"
echo "lsb_max_v = $&lsb_max_v"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
