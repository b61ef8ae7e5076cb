* whole-converter test fixture, included by the converter benches
* each bench defines the sources vd_src (differential input), mode_src and ripple (supply ripple)

.include ../cells/sampler.spice
.include ../cells/nonoverlap.spice
.include ../cells/dac.spice
.include ../cells/comparator.spice
.include ../cells/lepdithersar.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_logic.vvp"]
.include adc_circuit.spice
