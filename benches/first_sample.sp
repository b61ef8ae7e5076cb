lepdithersar first output sample after power-up, native mode
.include adc_fixture.spice

* input near one end of the range, at a code centre (first_input from the row)
vdiff vd_src 0 {first_input}
vmode mode_src 0 0

* power-up
* vdda, vddd and vref rise from 0 V together in 1 us, and rst_n is released 1 ns after they
* arrive, 20 ns before the rising clock edge that starts the first track
.param release={2*tclk-20n}
.param ramp_end={release-1n}
.param ramp_start={ramp_end-1u}
vripple ripple 0 pwl(0 {-vdd} {ramp_start} {-vdd} {ramp_end} 0)
.csparam release_at={release}
.csparam ramp_start_at={ramp_start}
.csparam ramp_end_at={ramp_end}
.csparam vdd_level={vdd}
.csparam vref_level={vref}

.control
set num_threads=1

* the fixture's reference and reset sources, moved to the power-up timing
let high_at = release_at + 1e-9
alter @vref[pwl] = [ 0 0 $&ramp_start_at 0 $&ramp_end_at $&vref_level ]
alter @vrst[pwl] = [ 0 0 $&release_at 0 $&high_at $&vdd_level ]

save v(code) v(done)
let t_stop = release_at + 26.8*tclk
tran 2n $&t_stop 0 20n

* codes of the first two output samples, half a clock after each done
let missing = 0
let half = vdd_level / 2
let first_done = -1
let second_done = -1
meas tran first_done when v(done)=$&half rise=1 from=$&release_at
meas tran second_done when v(done)=$&half rise=2 from=$&release_at
if first_done < 0 or second_done < 0
  let missing = missing + 1
end
let first_code = -1
let second_code = -1
let t_read = first_done + tclk/2
meas tran first_code find v(code) at=$&t_read
let t_read = second_done + tclk/2
meas tran second_code find v(code) at=$&t_read
if first_code < 0 or second_code < 0
  let missing = missing + 1
end

if missing > 0
  echo "error: $&missing measures found no event"
else
  let first_error_lsb = abs(first_code - second_code)
  echo "first_code = $&first_code"
  echo "second_code = $&second_code"
  echo "first_error_lsb = $&first_error_lsb"
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
