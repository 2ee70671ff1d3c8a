* Static code from the deck's params code0 to code3 (0 or 1), through kit buffers
vcs0 cs0 0 {vdd*code0}
vcs1 cs1 0 {vdd*code1}
vcs2 cs2 0 {vdd*code2}
vcs3 cs3 0 {vdd*code3}
xbc0 code0 cs0 vdd 0 sg13g2_buf_1
xbc1 code1 cs1 vdd 0 sg13g2_buf_1
xbc2 code2 cs2 vdd 0 sg13g2_buf_1
xbc3 code3 cs3 vdd 0 sg13g2_buf_1
