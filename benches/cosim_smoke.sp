cts_trim in d_cosim: one trim search
* hot_raw reads hot on the trials of bits 3 and 1: the search ends on 1010
.include $ROOT/benches/lib/cts_trim_cosim.inc

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 10n 10n 49.99u 100u)
rclk clks clk 1k
vrst rsts 0 pwl(0 0 20u 0 20.01u {vdd})
rrst rsts rst_n 1k
* raised between edges; the search starts on the third edge, at 400 us
vst sts 0 pwl(0 0 140u 0 140.01u {vdd})
rst sts trim_start 1k
* HOTR moves 3 us after an edge; trials read at 600, 800, 1000, 1200 us
vhr hrs 0 pwl(0 0 503u 0 503.01u {vdd} 703u {vdd} 703.01u 0
+ 903u 0 903.01u {vdd} 1103u {vdd} 1103.01u 0)
rhr hrs hot_raw 1k

xlogic vdd 0 clk rst_n trim_start 0 0 0 0 0 hot_raw
+ hot code0 code1 code2 code3 busy done cts_trim_cosim
* the core's switch gates and the MCU pins
cl0 code0 0 5f
cl1 code1 0 5f
cl2 code2 0 5f
cl3 code3 0 5f
clh hot 0 5f
clb busy 0 5f
cld done 0 5f

.save vdd clk code0 code1 code2 code3 busy done hot
.control
set num_threads=1
option method=gear reltol=1e-4
tran 100n 1.3m
meas tran reset_code3 find v(code3) at=19u
meas tran reset_code0 find v(code0) at=19u
meas tran busy_mid find v(busy) at=900u
* hot_raw is high at the 600 us edge: HOT must stay low
meas tran hot_mid find v(hot) at=650u
meas tran t_busy when v(busy)=0.5 rise=1
meas tran t_done when v(done)=0.5 rise=1
meas tran b3 find v(code3) at=1.29m
meas tran b2 find v(code2) at=1.29m
meas tran b1 find v(code1) at=1.29m
meas tran b0 find v(code0) at=1.29m
meas tran done_end find v(done) at=1.29m
meas tran busy_end find v(busy) at=1.29m
meas tran vsup find v(vdd) at=1u
let vh = vsup / 2
let code_after_reset = 8 * (reset_code3 gt vh) + (reset_code0 gt vh) * 7
let code = 8 * (b3 gt vh) + 4 * (b2 gt vh) + 2 * (b1 gt vh) + (b0 gt vh)
let done = done_end gt vh
let busy = busy_end gt vh
let busy_search = busy_mid gt vh
let hot_search = hot_mid gt vh
let search_periods = (t_done - t_busy) / 100u
print code_after_reset code done busy busy_search hot_search search_periods
.endc
.end
