* cts_trim in d_cosim under Icarus, for ngspice benches
* Needs .param vdd and build/rtl/cts_trim.vvp (make build/rtl/cts_trim.vvp);
* signoff replaces $ROOT by the project root.

.subckt cts_trim_cosim VDD VSS CLK RST_N TRIM_START CODE_LOAD
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 HOT_RAW
+ HOT CODE0 CODE1 CODE2 CODE3 BUSY DONE

* inputs against VSS, one threshold at mid-supply: with in_low below in_high the bridge gives X
* between them, and Icarus counts both 0->X and X->1 as a posedge, so each CLK rise clocked the
* logic twice (doc/notes/cosim-double-edge.md)
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(TRIM_START VSS) %vd(CODE_LOAD VSS)
+ %vd(CODE_IN3 VSS) %vd(CODE_IN2 VSS) %vd(CODE_IN1 VSS) %vd(CODE_IN0 VSS)
+ %vd(HOT_RAW VSS)]
+ [d_clk d_rst_n d_start d_load d_ci3 d_ci2 d_ci1 d_ci0 d_hot_raw] cts_in
.model cts_in adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1n fall_delay=1n)

* port order of cts_trim.sv; a vector's first node is its MSB
alogic [d_clk d_rst_n d_start d_load d_ci3 d_ci2 d_ci1 d_ci0 d_hot_raw]
+ [d_hot d_c3 d_c2 d_c1 d_c0 d_busy d_done] cts_logic
.model cts_logic d_cosim (simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/cts_trim.vvp"] delay=1n)

* 0/vdd with 10 ns edges; an unknown drives mid-supply, never a clean level
aout [d_hot d_c3 d_c2 d_c1 d_c0 d_busy d_done]
+ [a_hot a_c3 a_c2 a_c1 a_c0 a_busy a_done] cts_out
.model cts_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=10n t_fall=10n)

* kit drivers, so the CODE lines see a real output stage
xbhot  HOT   a_hot  VDD VSS sg13g2_buf_1
xbc0   CODE0 a_c0   VDD VSS sg13g2_buf_1
xbc1   CODE1 a_c1   VDD VSS sg13g2_buf_1
xbc2   CODE2 a_c2   VDD VSS sg13g2_buf_1
xbc3   CODE3 a_c3   VDD VSS sg13g2_buf_1
xbbusy BUSY  a_busy VDD VSS sg13g2_buf_1
xbdone DONE  a_done VDD VSS sg13g2_buf_1
.ends cts_trim_cosim
