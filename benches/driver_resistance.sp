driver resistance, on-resistance of the bottom-plate drivers of bits 9 to 4 at both supply ends

.include ../cells/dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vref_value = {vref}

* supplies and reference
vdda_source vdda 0 {vdd}
vddd_source vddd 0 {vdd}
vssa_source vssa 0 0
vssd_source vssd 0 0
vref_source vref 0 {vref}

* bits 9 to 4 from one code source, the rest low, en high and the resets off
vcode_source code 0 0
xbuf_en vddd vssd vssd vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_phi_t vssd vssd vssd vddd vddd phi_t sky130_fd_sc_hd__buf_2
xbuf_phi_tb vddd vssd vssd vddd vddd phi_tb sky130_fd_sc_hd__buf_2
xbuf_b9 code vssd vssd vddd vddd b9 sky130_fd_sc_hd__buf_2
xbuf_b8 code vssd vssd vddd vddd b8 sky130_fd_sc_hd__buf_2
xbuf_b7 code vssd vssd vddd vddd b7 sky130_fd_sc_hd__buf_2
xbuf_b6 code vssd vssd vddd vddd b6 sky130_fd_sc_hd__buf_2
xbuf_b5 code vssd vssd vddd vddd b5 sky130_fd_sc_hd__buf_2
xbuf_b4 code vssd vssd vddd vddd b4 sky130_fd_sc_hd__buf_2
xbuf_b3 vssd vssd vssd vddd vddd b3 sky130_fd_sc_hd__buf_2
xbuf_b2 vssd vssd vssd vddd vddd b2 sky130_fd_sc_hd__buf_2
xbuf_b1 vssd vssd vssd vddd vddd b1 sky130_fd_sc_hd__buf_2
xbuf_b0 vssd vssd vssd vddd vddd b0 sky130_fd_sc_hd__buf_2
xbuf_d2 vssd vssd vssd vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuf_d1 vssd vssd vssd vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuf_d0 vssd vssd vssd vddd vddd d0 sky130_fd_sc_hd__buf_2

xdac top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bn9 bn8 bn7 bn6 bn5 bn4
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d2 d1 d0 en phi_t phi_tb vref vdda vssa dac

* the top plates see only capacitors and the off resets, so a large resistor holds them for
* the operating point
rtop_p top_p vref 1g
rtop_n top_n vref 1g

* test current into every plate, 1 uA for each volt on test
vtest_source test 0 0
gtest_p9 0 bp9 test 0 1u
gtest_p8 0 bp8 test 0 1u
gtest_p7 0 bp7 test 0 1u
gtest_p6 0 bp6 test 0 1u
gtest_p5 0 bp5 test 0 1u
gtest_p4 0 bp4 test 0 1u
gtest_n9 0 bn9 test 0 1u
gtest_n8 0 bn8 test 0 1u
gtest_n7 0 bn7 test 0 1u
gtest_n6 0 bn6 test 0 1u
gtest_n5 0 bn5 test 0 1u
gtest_n4 0 bn4 test 0 1u

.control
set num_threads=1
compose supplies values 1.62 1.98
let k = 0
foreach end 1v62 1v98
  let supply = supplies[k]
  alter vdda_source dc=$&supply
  alter vddd_source dc=$&supply

  * code low, then high, each at -1, 0 and +1 uA
  * a low code pulls the p plates down and the n plates up, and a high code the reverse
  dc vtest_source -1 1 1 vcode_source 0 $&supply $&supply

  * held levels
  let missing = 0
  foreach bit 9 8 7 6 5 4
    let plate_p = v(bp$bit)
    let plate_n = v(bn$bit)
    if abs(plate_p[1]) gt 0.01 or abs(plate_p[4] - vref_value) gt 0.01
      let missing = missing + 1
    end
    if abs(plate_n[4]) gt 0.01 or abs(plate_n[1] - vref_value) gt 0.01
      let missing = missing + 1
    end
  end

  * slopes over 2 uA, in kohm
  if missing gt 0
    echo "error: $&missing plates not held at vref or vssa at $end"
  else
    foreach bit 9 8 7 6 5 4
      let plate_p = v(bp$bit)
      let plate_n = v(bn$bit)
      let up_p = 500 * (plate_p[5] - plate_p[3])
      let down_p = 500 * (plate_p[2] - plate_p[0])
      let up_n = 500 * (plate_n[2] - plate_n[0])
      let down_n = 500 * (plate_n[5] - plate_n[3])
      let ratio = up_p / down_p
      echo "r_up_b{$bit}_{$end}_kohm = $&up_p"
      echo "r_down_b{$bit}_{$end}_kohm = $&down_p"
      echo "up_down_ratio_b{$bit}_{$end} = $&ratio"
      echo "r_up_bn{$bit}_{$end}_kohm = $&up_n"
      echo "r_down_bn{$bit}_{$end}_kohm = $&down_n"
    end
  end
  let k = k + 1
end
echo `sh "$ROOT/benches/cputime.sh"`
.endc

.end
