* supply-ripple run, included by lepdithersar.ripple after the converter circuit
* and after .param ripple_pp (peak to peak, V) and ripple_start (first rising edge, clocks)

* eight inputs 1/8 LSB apart, one a frame from frame 1
.param step={2*1.2/1024/8}
vdiff vd_src 0 pwl(0 {-3.5*step} {6*tclk} {-3.5*step} {20*tclk-20n} {-3.5*step}
+ {20*tclk} {-2.5*step} {34*tclk-20n} {-2.5*step} {34*tclk} {-1.5*step}
+ {48*tclk-20n} {-1.5*step} {48*tclk} {-0.5*step} {62*tclk-20n} {-0.5*step}
+ {62*tclk} {0.5*step} {76*tclk-20n} {0.5*step} {76*tclk} {1.5*step} {90*tclk-20n} {1.5*step}
+ {90*tclk} {2.5*step} {104*tclk-20n} {2.5*step} {104*tclk} {3.5*step})
vmode mode_src 0 0

* square ripple at clk/7 on vdda and vddd, centred on the supply
* a frame is two ripple periods, so every frame sees the same phase
vripple ripple 0 pulse({-ripple_pp/2} {ripple_pp/2} {ripple_start*tclk} 1n 1n {3.5*tclk-1n} {7*tclk})

.control
save v(code) v(ripple)
* the run stops just after frame 8's code, registered at clock 126
let t_stop = 127.2*tclk
tran 2n $&t_stop 0 20n
let frame = 1
while frame <= 8
  let t_read = (14*frame + 15)*tclk
  let code_read = -1
  meas tran code_read find v(code) at=$&t_read
  echo "code_$&frame = $&code_read"
  let frame = frame + 1
end
let ripple_read = -1
meas tran ripple_read pp v(ripple) from=10u to=$&t_stop
let ripple_pp_mv = ripple_read*1000
echo "ripple_pp_mv = $&ripple_pp_mv"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
