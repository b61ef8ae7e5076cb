lepdithersar debug frame, native mode, one conversion at tt with every node saved
.include adc_fixture.spice

* frame 0 settles the converter from reset, frame 1 converts the centre of code 584
vdiff vd_src 0 0.172619
vmode mode_src 0 0
vripple ripple 0 0

.control
set num_threads=1
save all
let t_stop = 29*tclk
tran 2n $&t_stop 0 20n
write debug_frame.raw
let t_read = 29*tclk - 10n
meas tran code_1 find v(code) at=$&t_read
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
