lepdithersar supply ripple, eight mid-scale inputs quiet and under two ripple phases
.include adc_fixture.spice

* eight inputs 1/8 LSB apart, one a frame from frame 1, repeated every eight frames
.param step={2*1.2/1024/8}
vdiff vd_src 0 pwl(0 {-3.5*step} {6*tclk} {-3.5*step} {20*tclk-20n} {-3.5*step}
+ {20*tclk} {-2.5*step} {34*tclk-20n} {-2.5*step} {34*tclk} {-1.5*step}
+ {48*tclk-20n} {-1.5*step} {48*tclk} {-0.5*step} {62*tclk-20n} {-0.5*step}
+ {62*tclk} {0.5*step} {76*tclk-20n} {0.5*step} {76*tclk} {1.5*step} {90*tclk-20n} {1.5*step}
+ {90*tclk} {2.5*step} {104*tclk-20n} {2.5*step} {104*tclk} {3.5*step}
+ {118*tclk-20n} {3.5*step} {118*tclk} {-3.5*step}) r={6*tclk}
vmode mode_src 0 0

* 50 mV square ripple at clk/7 on vdda and vddd, two frames a period, so every frame sees one phase
* frames 1 to 8 quiet; 9 to 16 with an edge at the sample (phi_s falls at 4 + 14n clocks);
* 17 to 24 with an edge at the first decision, half a clock later
vrip1 ripple rip_a pulse(0 50m {126.5*tclk} 1n 1n {3.5*tclk-1n} {7*tclk} 16)
vbias1 rip_a rip_b pulse(0 -25m {126.5*tclk} 1n 1n {112*tclk-1n} {1000*tclk} 1)
vrip2 rip_b rip_c pulse(0 50m {239*tclk} 1n 1n {3.5*tclk-1n} {7*tclk} 16)
vbias2 rip_c 0 pulse(0 -25m {239*tclk} 1n 1n {112*tclk-1n} {1000*tclk} 1)

.control
set num_threads=1
save v(code) v(ripple)
tran 2n 255.4u
let period = 714.2857e-9
let frame = 1
while frame <= 24
  let t_read = (14*frame + 21)*period
  let code_read = -1
  meas tran code_read find v(code) at=$&t_read
  let slot = frame - 8*floor((frame - 1)/8)
  if frame <= 8
    echo "quiet_$&slot = $&code_read"
  else
    if frame <= 16
      echo "ripple1_$&slot = $&code_read"
    else
      echo "ripple2_$&slot = $&code_read"
    end
  end
  let frame = frame + 1
end
meas tran ripple_pp pp v(ripple) from=95u to=250u
let ripple_pp_mv = ripple_pp*1000
echo "ripple_pp_mv = $&ripple_pp_mv"
.endc
.end
