lepdithersar extended step, two inputs 3/8 LSB apart in both modes
.include adc_fixture.spice

* frame 0 settles, frames 1 and 2 are native, frames 3 to 6 and 7 to 10 extended
* 0.25 V lies exactly on a code edge (512 + 420 vd = 617), so the low input sits 1/16 LSB above it
.param vd_low={0.25 + 0.0625/420}
.param vd_high={vd_low + 0.375*2*1.2/1024}
vdiff vd_src 0 pwl(0 {vd_low} {20*tclk} {vd_low} {20*tclk+20n} {vd_high}
+ {34*tclk} {vd_high} {34*tclk+20n} {vd_low} {90*tclk} {vd_low} {90*tclk+20n} {vd_high})
vmode mode_src 0 pwl(0 0 {36*tclk} 0 {36*tclk+1n} {vdd})
vripple ripple 0 0

.control
set num_threads=1
save v(code) v(vd_src)
* codes are registered at clocks 28, 42, 98 and 154 and read one clock later
let t_stop = 155.2*tclk
tran 2n $&t_stop 0 20n
let native_1 = -1
let native_2 = -1
let extended_1 = -1
let extended_2 = -1
let t_read = tclk*29
meas tran native_1 find v(code) at=$&t_read
let t_read = tclk*43
meas tran native_2 find v(code) at=$&t_read
let t_read = tclk*99
meas tran extended_1 find v(code) at=$&t_read
let t_read = tclk*155
meas tran extended_2 find v(code) at=$&t_read
echo "native_1 = $&native_1"
echo "native_2 = $&native_2"
echo "extended_1 = $&extended_1"
echo "extended_2 = $&extended_2"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
