lepdithersar analog power at 100 kS/s, native mode
.include adc_fixture.spice

vdiff vd_src 0 0.3
vmode mode_src 0 0
vripple ripple 0 0

.control
set num_threads=1
save i(vdda) i(vref) v(vdda_pin) v(vref_src)
tran 2n 41u 0 20n
* frames 1 to 3, after the first frame after reset
let t_start = tclk*15
let t_stop = tclk*57
meas tran i_analog avg i(vdda) from=$&t_start to=$&t_stop
meas tran i_reference avg i(vref) from=$&t_start to=$&t_stop
let analog_uw = -i_analog*v(vdda_pin)[0]*1e6
let reference_uw = -i_reference*v(vref_src)[0]*1e6
let analog_power_uw = analog_uw + reference_uw
echo "supply_uw = $&analog_uw"
echo "reference_uw = $&reference_uw"
echo "analog_power_uw = $&analog_power_uw"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
