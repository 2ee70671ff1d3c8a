* cts_output: current-source inverter on VB, current-limited inverter, kit inverter
.subckt cts_output VDDA VDD VSS PBIAS VB VCMP VHOLD HOTR

* current-source inverter VB -> VCMP
xmcp VCMP PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u    ; unit source, 30 nA up
xmcn VCMP VB VSS VSS sg13_lv_nmos w=1u l=0.13u       ; trip near 0.13 V at ff 85-105 C; fit by this width

* current-limited inverter VHOLD -> hn
xmlp ls PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u      ; unit source, limits crowbar
xmlq hn VHOLD ls VDDA sg13_lv_pmos w=0.3u l=0.13u
xmln hn VHOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; min L: least leak at 105 C

xinv HOTR hn VDD VSS sg13g2_inv_1
.ends cts_output
