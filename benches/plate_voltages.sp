lepdithersar plate voltages at track start, full-scale input steps in alternate frames
.include adc_fixture.spice

* the input swings between -1.2 V and +1.2 V after each sample, so every track starts
* with the sampled bottom plates a full scale away from the input
vdiff vd_src 0 pwl(0 -1.2 {20*tclk} -1.2 {20*tclk+20n} 1.2 {34*tclk} 1.2 {34*tclk+20n} -1.2
+ {48*tclk} -1.2 {48*tclk+20n} 1.2)
vmode mode_src 0 0
vripple ripple 0 0

.control
save vdda xadc.top_p xadc.top_n xadc.xcore.xdac.lsb_p xadc.xcore.xdac.lsb_n
+ xadc.xcore.bp9 xadc.xcore.bp8 xadc.xcore.bp7 xadc.xcore.bp6 xadc.xcore.bp5 xadc.xcore.bp4
+ xadc.xcore.bn9 xadc.xcore.bn8 xadc.xcore.bn7 xadc.xcore.bn6 xadc.xcore.bn5 xadc.xcore.bn4
let t_stop = 57*tclk
tran 2n $&t_stop 0 20n

* three frames after the first, each starting from the other end of the range
let inside = time ge 15*tclk
let max_v = -10
let min_v = 10
let above_supply_v = -10
foreach net xadc.top_p xadc.top_n xadc.xcore.xdac.lsb_p xadc.xcore.xdac.lsb_n xadc.xcore.bp9 xadc.xcore.bp8 xadc.xcore.bp7 xadc.xcore.bp6 xadc.xcore.bp5 xadc.xcore.bp4 xadc.xcore.bn9 xadc.xcore.bn8 xadc.xcore.bn7 xadc.xcore.bn6 xadc.xcore.bn5 xadc.xcore.bn4
  let wave = v($net)
  let high = vecmax(wave * inside - 10 * (1 - inside))
  let low = vecmin(wave * inside + 10 * (1 - inside))
  let above = vecmax((wave - v(vdda)) * inside - 10 * (1 - inside))
  if high gt max_v
    let max_v = high
  end
  if low lt min_v
    let min_v = low
  end
  if above gt above_supply_v
    let above_supply_v = above
  end
end
echo "max_v = $&max_v"
echo "min_v = $&min_v"
echo "above_supply_v = $&above_supply_v"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
