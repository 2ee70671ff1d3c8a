* phases: sample block with its neighbours, 10 kHz, 3 periods from a collapsed loop
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tr=10n
vsup sup 0 {vdd}
rsup sup vdda 10
csup vdda 0 1n
vlog logs 0 {vdd}
rlog logs vdd 10
clog vdd 0 100p
* ammeter: the sample block's own VDDA
vsm vdda vdda_s 0

xbias vdda 0 pbias cts_bias
xcore vdda 0 pbias vb vn vp c0 c1 c2 c3 cts_core
rc0 c0 0 1k
rc1 c1 0 1k
rc2 c2 0 1k
rc3 c3 vdd 1k
vclk ck 0 pulse(0 {vdd} 10u {tr} {tr} {50u-tr} 100u)
xbuf clk ck vdd 0 sg13g2_buf_1
xsmp vdda_s 0 clk pbias vb vcmp vhold cts_sample
xout vdda vdd 0 pbias vp vcmp vhold hotr cts_output

* start collapsed, as after a hot reading: the first reset alone must lift VN to point A
.ic v(vb)=0 v(vn)=0

.options method=gear reltol=1e-4
.save v(vdda) v(vb) v(vn) v(vcmp) v(vhold) v(hotr) v(xsmp.smp) v(xsmp.rstb) i(vsm)
.save @n.xsmp.xmt2.nsg13_lv_pmos[ids]
.control
set num_threads=1
* largest step 70 ns: at 100 ns the ss_cold run stopped on vdda (doc/notes/sample-reset-timestep.md)
tran 10n 310u 0 70n
meas tran vsup find v(vdda) at=1u
let hv=vsup/2
* first period: the lift from the collapsed loop
meas tran rst1_s when v(xsmp.rstb)=$&hv fall=1
meas tran rst1_e when v(xsmp.rstb)=$&hv rise=1
meas tran vn_rst find v(vn) when v(xsmp.rstb)=$&hv rise=1
meas tran vn_a find v(vn) at=109.9u
meas tran q1 integ @n.xsmp.xmt2.nsg13_lv_pmos[ids] from=10u to=60u
let q_lift_pc=abs(q1)*1e12
let vn_lift_ratio=vn_rst/vn_a
* third period: widths and the block's charge
meas tran smp_s when v(xsmp.smp)=$&hv rise=1 td=205u
meas tran smp_e when v(xsmp.smp)=$&hv fall=1 td=205u
meas tran rst_s when v(xsmp.rstb)=$&hv fall=1 td=205u
meas tran rst_e when v(xsmp.rstb)=$&hv rise=1 td=205u
let smp_us=(smp_e-smp_s)*1e6
let gap_us=(rst_s-smp_e)*1e6
let rst_us=(rst_e-rst_s)*1e6
meas tran qdd integ i(vsm) from=210u to=310u
let qdd_pc=qdd*1e12
meas tran qr integ @n.xsmp.xmt2.nsg13_lv_pmos[ids] from=210u to=260u
let q_rst_pc=abs(qr)*1e12
* hold: from the end of the second sample to the third
meas tran vh_a find v(vhold) at=115u
meas tran vh_b find v(vhold) at=209.9u
let droop_mv=abs(vh_a-vh_b)*1e3
meas tran vb_settled find v(vb) at=209.9u
meas tran vcmp_settled find v(vcmp) at=209.9u
meas tran hotr_v find v(hotr) at=309u
print smp_us gap_us rst_us q_rst_pc q_lift_pc vn_rst vn_a vn_lift_ratio qdd_pc droop_mv vb_settled vcmp_settled hotr_v
.endc
.end
