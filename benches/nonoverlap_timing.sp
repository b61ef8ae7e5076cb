nonoverlap phase gaps
.include ../cells/nonoverlap.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include clock.spice

* supplies
vdda vdda_pin 0 {vdd}
rdda vdda_pin vdda 1
vddd vddd 0 {vdd}

* clock and logic stimulus
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 50
vtrack track_src 0 pwl(0 {vdd} {3*tclk} {vdd} {3*tclk+1n} 0 {14*tclk} 0 {14*tclk+1n} {vdd})
vconv conv_src 0 pwl(0 0 {3*tclk} 0 {3*tclk+1n} {vdd} {13*tclk} {vdd} {13*tclk+1n} 0)
xbt track_src 0 0 vddd vddd track sky130_fd_sc_hd__buf_2
xbc conv_src 0 0 vddd vddd convert sky130_fd_sc_hd__buf_2

xdut track convert clk phi_t phi_tb phi_s phi_sb en clk_cmp vdda 0 nonoverlap

* next-stage gate loads, estimated
cl1 phi_t 0 10f
cl2 phi_tb 0 20f
cl3 phi_s 0 60f
cl4 phi_sb 0 60f
cl5 en 0 60f
cl6 clk_cmp 0 30f

.control
set num_threads=1
* a 0.25 ns largest step reads the gaps within 0.15 ns of a 0.05 ns step, in 16 s instead of 68 s
tran 0.05n 11u 0 0.25n
let vmid = 0.5*v(vddd)[0]
meas tran t_t_fall when v(phi_t)=vmid fall=1
meas tran t_s_fall when v(phi_s)=vmid fall=1
meas tran t_en_rise when v(en)=vmid rise=1
meas tran t_en_fall when v(en)=vmid fall=1
meas tran t_s_rise when v(phi_s)=vmid rise=1
meas tran t_cmp_rise when v(clk_cmp)=vmid rise=1
meas tran i_avg avg i(vdda) from=0.5u to=10.5u
let sample_gap_ns = (t_s_fall - t_t_fall)*1e9
let enable_gap_ns = (t_en_rise - t_s_fall)*1e9
let release_gap_ns = (t_s_rise - t_en_fall)*1e9
let compare_gap_ns = (t_cmp_rise - t_s_fall)*1e9
let power_uw = -i_avg*v(vdda_pin)[0]*1e6
echo "sample_gap_ns = $&sample_gap_ns"
echo "enable_gap_ns = $&enable_gap_ns"
echo "release_gap_ns = $&release_gap_ns"
echo "compare_gap_ns = $&compare_gap_ns"
echo "power_uw = $&power_uw"
echo `sh "$ROOT/benches/cputime.sh"`
.endc
.end
