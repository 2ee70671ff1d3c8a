* Trim logic on the macro; the deck sets the pins' levels by the params start, load and cin0 to cin3 (0 or 1)
.include $ROOT/benches/lib/cts_trim_cosim.inc

* MCU and test-floor pins, 1 kohm with 10 ns edges
* power-on reset: rst_n starts high and falls at 0.1 us, because the logic saw no reset when
* rst_n was low from time 0 (doc/notes/cosim-reset-edge.md); released before the first CLK edge
vrst rsts 0 pwl(0 {vdd} 0.1u {vdd} 0.11u 0 0.5u 0 0.51u {vdd})
rrst rsts rst_n 1k
vstart starts 0 {vdd*start}
rstart starts trim_start 1k
vload loads 0 {vdd*load}
rload loads code_load 1k
vcin0 cins0 0 {vdd*cin0}
rcin0 cins0 code_in0 1k
vcin1 cins1 0 {vdd*cin1}
rcin1 cins1 code_in1 1k
vcin2 cins2 0 {vdd*cin2}
rcin2 cins2 code_in2 1k
vcin3 cins3 0 {vdd*cin3}
rcin3 cins3 code_in3 1k

xlogic vdd 0 clk rst_n trim_start code_load code_in0 code_in1 code_in2 code_in3 hotr
+ hot code0 code1 code2 code3 busy done cts_trim_cosim

* MCU pin loads
chot hot 0 5f
cbusy busy 0 5f
cdone done 0 5f
