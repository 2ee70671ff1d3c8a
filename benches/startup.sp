startup: cts_bias settling after a supply ramp from zero
* VDDA ramps 0 to vdd in 10 us from t = 1 us through 100 ohm
vsup vin 0 pwl(0 0 1u 0 11u {vdd})
rsup vin vdda 100
* bias cell on its own ammeter
vib vdda vddb 0
xb vddb 0 pbias cts_bias
* 11 load units, each into an NMOS diode as a next-stage mirror input
xl1 d1 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl2 d2 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl3 d3 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl4 d4 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl5 d5 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl6 d6 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl7 d7 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl8 d8 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl9 d9 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl10 d10 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xl11 d11 pbias vdda vdda sg13_lv_pmos w=1u l=4u
xn1 d1 d1 0 0 sg13_lv_nmos w=1u l=1u
xn2 d2 d2 0 0 sg13_lv_nmos w=1u l=1u
xn3 d3 d3 0 0 sg13_lv_nmos w=1u l=1u
xn4 d4 d4 0 0 sg13_lv_nmos w=1u l=1u
xn5 d5 d5 0 0 sg13_lv_nmos w=1u l=1u
xn6 d6 d6 0 0 sg13_lv_nmos w=1u l=1u
xn7 d7 d7 0 0 sg13_lv_nmos w=1u l=1u
xn8 d8 d8 0 0 sg13_lv_nmos w=1u l=1u
xn9 d9 d9 0 0 sg13_lv_nmos w=1u l=1u
xn10 d10 d10 0 0 sg13_lv_nmos w=1u l=1u
xn11 d11 d11 0 0 sg13_lv_nmos w=1u l=1u
* cts_core's follower tail, a quarter unit
xlt dt pbias vdda vdda sg13_lv_pmos w=1u l=16u
xnt dt dt 0 0 sg13_lv_nmos w=1u l=1u
* 12th unit, measured
xu du pbias vdda vdda sg13_lv_pmos w=1u l=4u
vmu du dm 0
xnu dm dm 0 0 sg13_lv_nmos w=1u l=1u
.options method=gear reltol=1e-4
.save i(vmu) i(vib) v(vdda)
.save @n.xb.xmpm.nsg13_lv_pmos[ids] @n.xb.xmpa.nsg13_lv_pmos[ids] @n.xb.xmpb.nsg13_lv_pmos[ids]
.control
set num_threads=1
tran 50n 300u uic
let iu = i(vmu)
meas tran iu_fin avg iu from=280u to=300u
let err = abs(iu / iu_fin - 1)
meas tran t_set when err=0.05 cross=last
* from VDDA at 90%; 0 if settled before it
meas tran vdda_fin avg v(vdda) from=280u to=300u
let vrel = v(vdda) / vdda_fin
meas tran t_90 when vrel=0.9 rise=1
let settle_us = max(t_set - t_90, 0) * 1e6
let from_ramp_us = (t_set - 1u) * 1e6
let unit_na = iu_fin * 1e9
meas tran ib_fin avg i(vib) from=280u to=300u
let ibias_na = ib_fin * 1e9
meas tran im avg @n.xb.xmpm.nsg13_lv_pmos[ids] from=280u to=300u
meas tran ia avg @n.xb.xmpa.nsg13_lv_pmos[ids] from=280u to=300u
meas tran ibb avg @n.xb.xmpb.nsg13_lv_pmos[ids] from=280u to=300u
let leg_m_na = abs(im) * 1e9
let leg_n_na = abs(ia) * 1e9
let leg_g_na = abs(ibb) * 1e9
print settle_us from_ramp_us unit_na ibias_na leg_m_na leg_n_na leg_g_na
.endc
.end
