* extended-mode carry run, included by lepdithersar.carry after the converter circuit
* and after .param vd_1 to vd_4, the four differential inputs in volts

* frame 0 is native and only settles the converter, which starts from the operating point rather
* than from a conversion. mode is read at the first frame of an output sample, so raising it in
* frame 0 makes frames 1 to 16 four whole extended samples, one per input.
* each new input is applied in pass 2 of the previous sample, after its sample
vdiff vd_src 0 pwl(0 {vd_1} {34*tclk} {vd_1} {34*tclk+20n} {vd_2}
+ {90*tclk} {vd_2} {90*tclk+20n} {vd_3} {146*tclk} {vd_3} {146*tclk+20n} {vd_4})
vmode mode_src 0 pwl(0 0 {8*tclk} 0 {8*tclk+1n} {vdd})
vripple ripple 0 0

.control
set num_threads=1
save v(code) v(vd_src)
let t_stop = 240*tclk
tran 2n $&t_stop 0 20n

* sample k is taken as track ends in frame 4k - 3, and its code is registered at the end of frame 4k
let k = 1
while k <= 4
  let t_sample = (56*k - 38)*tclk
  let t_read = (56*k + 15)*tclk
  let input = -9
  let code_read = -1
  meas tran input find v(vd_src) at=$&t_sample
  meas tran code_read find v(code) at=$&t_read
  echo "input_$&k = $&input"
  echo "code_$&k = $&code_read"
  let k = k + 1
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc
