* Whole macro on its supplies and clock, shared by the macro benches
.include $ROOT/cells/cts_top.spice

* supplies, 10 ohm and 1 nF of decoupling each
vsupa supa 0 {vdd}
rsupa supa vdda 10
csupa vdda 0 1n
vsupd supd 0 {vdd}
rsupd supd vdd 10
csupd vdd 0 1n

* 10 kHz, first rising edge at 1 us, through a kit buffer
vclk clks 0 pulse(0 {vdd} 1u 10n 10n 49.99u 100u)
xbclk clk clks vdd 0 sg13g2_buf_1

xdut vdda vdd 0 clk code0 code1 code2 code3 hotr cts_top
