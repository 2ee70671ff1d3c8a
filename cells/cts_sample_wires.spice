* cts_sample: estimated wire loads, about 0.15 fF a micron of Metal1/2
cw_clk CLK VSS 5f        ; clock in, to three gates and both keepers
cw_clkb clkb VSS 1f      ; local
cw_ramp ramp VSS 1f      ; local; the ramp's time is set by its MIM
cw_ramp2 ramp2 VSS 1f    ; local
cw_db db VSS 2f          ; to the NAND, the second ramp and its mirror
cw_d d VSS 1f            ; local
cw_eb eb VSS 1f          ; local
cw_smp smp VSS 2f        ; sample switch and guard
cw_smpb smpb VSS 2f      ; sample switch and guard
cw_rstb rstb VSS 2f      ; reset T switch
cw_vb VB VSS 8f          ; reset current into the core, about 50 um
cw_m m VSS 0.5f          ; inside the T switch
cw_hb hb VSS 0.5f        ; guard, local
