* cts_bias: estimated wire loads, about 0.15 fF a micron of Metal1/2
cw_pbias PBIAS VSS 20f   ; to every unit source in three blocks, about 130 um
cw_n n VSS 1f            ; local
cw_g g VSS 1f            ; local, self-cascode gates
cw_x x VSS 1f            ; local
cw_s s VSS 1f            ; local, start-up
