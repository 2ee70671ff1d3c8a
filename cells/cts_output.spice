* cts_output: loop-current comparator, current-limited inverter, kit inverter
.subckt cts_output VDDA VDD VSS PBIAS VP VCMP VHOLD HOTR

* loop current: five copies of one M2 leg (1u/4u, as in cts_core)
* The copy count sets the comparator current against the floor; the sink ratio below sets the
* threshold between the fold current and the collapsed current.
xmcp0 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=4u
xmcp1 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=4u
xmcp2 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=4u
xmcp3 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=4u
xmcp4 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=4u

* sink reference: unit source into a diode of two units
xmsp nsk PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u
xmsd0 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmsd1 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u

* sink, half a unit current
* Near the geometric middle of five legs' fold current (least at ss) and collapsed current
* (most at ff, just past the fold): retune by the diode's count when the core's currents move.
xmcn0 cmp nsk VSS VSS sg13_lv_nmos w=1u l=4u

* starved inverter cmp -> VCMP, both rails at a unit current
* cmp moves slowly near the fold, so no kit gate may sit on it.
xmip ip PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u
xmiq VCMP cmp ip VDDA sg13_lv_pmos w=0.3u l=0.13u
xmir VCMP cmp in VSS sg13_lv_nmos w=0.3u l=0.13u
xmin0 in nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmin1 in nsk VSS VSS sg13_lv_nmos w=1u l=4u

* current-limited inverter VHOLD -> hn
xmlp ls PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u      ; unit source, limits crowbar
xmlq hn VHOLD ls VDDA sg13_lv_pmos w=0.3u l=0.13u
xmln hn VHOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; min L: least leak at 105 C

xinv HOTR hn VDD VSS sg13g2_inv_1

.include cts_output_wires.spice
.ends cts_output
