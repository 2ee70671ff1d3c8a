* floor: bias legs and output branches, each driven to conduct
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tr=10n
vsup sup 0 {vdd}
rsup sup vdda 10
csup vdda 0 1n
vlog logs 0 {vdd}
rlog logs vdd 10
clog vdd 0 100p
* ammeter: the output stage's own VDDA
vmo vdda vdda_o 0

xbias vdda 0 pbias cts_bias
* VB at 0.6 V (comparator on) until 40 us, then 0 V
vvb vbs 0 pwl(0 0.6 40u 0.6 {40u+tr} 0)
rvb vbs vb 10k
* VHOLD high (inverter idle), then a 10 us falling edge from 50 us
vvh vhs 0 pwl(0 {vdd} 50u {vdd} 60u 0)
rvh vhs vhold 10k
xout vdda_o vdd 0 pbias vb vcmp vhold hotr cts_output

.options method=gear reltol=1e-4
.save v(vcmp) v(vhold) v(hotr) i(vmo)
.save @n.xbias.xmpm.nsg13_lv_pmos[ids] @n.xbias.xmpa.nsg13_lv_pmos[ids] @n.xbias.xmpb.nsg13_lv_pmos[ids]
.control
set num_threads=1
tran 10n 65u
* reference legs as they run
meas tran l1 avg @n.xbias.xmpm.nsg13_lv_pmos[ids] from=30u to=40u
meas tran l2 avg @n.xbias.xmpa.nsg13_lv_pmos[ids] from=30u to=40u
meas tran l3 avg @n.xbias.xmpb.nsg13_lv_pmos[ids] from=30u to=40u
let bias_leg1_na=abs(l1)*1e9
let bias_leg2_na=abs(l2)*1e9
let bias_leg3_na=abs(l3)*1e9
* comparator source with VCMP pulled low, inverter idle
meas tran vcmp_on find v(vcmp) at=40u
meas tran icmp avg i(vmo) from=30u to=40u
let cmp_na=abs(icmp)*1e9
* current-limited inverter on its input edge, comparator off
meas tran icl max i(vmo) from=50u to=60u
meas tran icl_idle avg i(vmo) from=46u to=50u
let clinv_idle_na=abs(icl_idle)*1e9
* less the idle leakage of the comparator branch
let clinv_na=abs(icl-icl_idle)*1e9
let bias_min_na=bias_leg1_na
foreach f bias_leg2_na bias_leg3_na cmp_na clinv_na
  if $f < bias_min_na
    let bias_min_na=$f
  end
end
print bias_leg1_na bias_leg2_na bias_leg3_na cmp_na clinv_na bias_min_na vcmp_on clinv_idle_na
.endc
.end
