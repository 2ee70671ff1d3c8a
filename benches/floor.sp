* floor: bias legs and output branches, each driven to conduct
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tr=10n
vsup sup 0 {vdd}
rsup sup vdda 10
csup vdda 0 1n
vlog logs 0 {vdd}
rlog logs vdd 10
clog vdd 0 100p

xbias vdda 0 pbias cts_bias
* VP 0.6 V below VDDA (copies on, cmp high) until 40 us, then at VDDA
vvp vps 0 pwl(0 {vdd-0.6} 40u {vdd-0.6} {40u+tr} {vdd})
rvp vps vp 10k
* VHOLD high (inverter idle), then a 10 us falling edge from 50 us
vvh vhs 0 pwl(0 {vdd} 50u {vdd} 60u 0)
rvh vhs vhold 10k
xout vdda vdd 0 pbias vp vcmp vhold hotr cts_output
* fixture: cmp at half the supply, where the inverter after it decides
* Held in the first run and opened (1e15) for the second; 100 ohm, since the copies
* on VP put microamps into it (cmp_half, printed, is within 1 mV of half the supply).
vcm cms 0 {vdd/2}
rcm cms xout.cmp 100

.options method=gear reltol=1e-4
.save v(vcmp) v(vhold) v(hotr) v(xout.cmp)
.save @n.xbias.xmpm.nsg13_lv_pmos[ids] @n.xbias.xmpa.nsg13_lv_pmos[ids] @n.xbias.xmpb.nsg13_lv_pmos[ids]
.save @n.xout.xmsp.nsg13_lv_pmos[ids]
.save @n.xout.xmcn0.nsg13_lv_nmos[ids] @n.xout.xmcn1.nsg13_lv_nmos[ids] @n.xout.xmcn2.nsg13_lv_nmos[ids]
.save @n.xout.xmip.nsg13_lv_pmos[ids] @n.xout.xmlp.nsg13_lv_pmos[ids]
.control
set num_threads=1
* comparator sink (xmcn0 to xmcn2) with cmp held at half the supply
tran 10n 40u
meas tran cmp_half avg v(xout.cmp) from=30u to=40u
let isink=@n.xout.xmcn0.nsg13_lv_nmos[ids]+@n.xout.xmcn1.nsg13_lv_nmos[ids]+@n.xout.xmcn2.nsg13_lv_nmos[ids]
meas tran iskh avg isink from=30u to=40u
let iskh_na=abs(iskh)*1e9
set sink_half=$&iskh_na
set cmp_half=$&cmp_half
alter rcm 1e15
tran 10n 65u
let sink_half_na=$sink_half
let cmp_half=$cmp_half
* reference legs as they run
meas tran l1 avg @n.xbias.xmpm.nsg13_lv_pmos[ids] from=30u to=40u
meas tran l2 avg @n.xbias.xmpa.nsg13_lv_pmos[ids] from=30u to=40u
meas tran l3 avg @n.xbias.xmpb.nsg13_lv_pmos[ids] from=30u to=40u
let bias_leg1_na=abs(l1)*1e9
let bias_leg2_na=abs(l2)*1e9
let bias_leg3_na=abs(l3)*1e9
* sink reference leg, always on
meas tran iref avg @n.xout.xmsp.nsg13_lv_pmos[ids] from=30u to=40u
let sink_ref_na=abs(iref)*1e9
* comparator sink with the copies on and cmp high
meas tran cmp_on find v(xout.cmp) at=40u
let isink=@n.xout.xmcn0.nsg13_lv_nmos[ids]+@n.xout.xmcn1.nsg13_lv_nmos[ids]+@n.xout.xmcn2.nsg13_lv_nmos[ids]
meas tran isk0 avg isink from=30u to=40u
let sink_na=abs(isk0)*1e9
* starved inverter on the cmp edge after the copies turn off
meas tran isv max @n.xout.xmip.nsg13_lv_pmos[ids] from=40u to=50u
let starve_na=abs(isv)*1e9
* current-limited inverter on its input edge
meas tran icl min @n.xout.xmlp.nsg13_lv_pmos[ids] from=50u to=60u
meas tran icl2 max @n.xout.xmlp.nsg13_lv_pmos[ids] from=50u to=60u
let clinv_na=max(abs(icl),abs(icl2))*1e9
let bias_min_na=bias_leg1_na
foreach f bias_leg2_na bias_leg3_na sink_ref_na sink_na sink_half_na starve_na clinv_na
  if $f < bias_min_na
    let bias_min_na=$f
  end
end
print bias_leg1_na bias_leg2_na bias_leg3_na sink_ref_na sink_na sink_half_na starve_na clinv_na bias_min_na cmp_on cmp_half
.endc
.end
