* cts_output: loop-current comparator, current-limited inverter, kit inverter
.subckt cts_output VDDA VDD VSS PBIAS VP VCMP VHOLD HOTR

* loop current: five copies of one M2 leg
* Each copy must equal one leg of cts_core's M2; scripts/gen_core.py --check holds them to it.
* Every copy is gate on VP, whose charge slows the collapse near the fold, so the count is low.
* Five for twice the sink at the fold at ff_hot, where the sink runs highest: three carried 1.4
* times it (doc/notes/output-sink-floor.md).
xmcp0 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=16u
xmcp1 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=16u
xmcp2 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=16u
xmcp3 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=16u
xmcp4 cmp VP VDDA VDDA sg13_lv_pmos w=1u l=16u

* sink reference: unit source into a diode of five units
* Hot, the diode runs below saturation (57 mV at tt and 105 C), so the sink carries more than
* its ratio.
xmsp nsk PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u
xmsd0 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmsd1 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmsd2 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmsd3 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmsd4 nsk nsk VSS VSS sg13_lv_nmos w=1u l=4u

* sink, 3/5 of a unit
* Sized at half the supply, where cmp is decided: half a unit ran 18.5 nA there at ss_cold and
* 105 C. Near the geometric middle of the fold current (least at ss) and the collapsed current
* (most at ff): retune copies and sink together when the core's currents move.
xmcn0 cmp nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmcn1 cmp nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmcn2 cmp nsk VSS VSS sg13_lv_nmos w=1u l=4u

* starved inverter cmp -> VCMP, both rails at a unit current
* cmp moves slowly near the fold, so no kit gate may sit on it.
xmip ip PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u
xmiq VCMP cmp ip VDDA sg13_lv_pmos w=0.3u l=0.13u
xmir VCMP cmp in VSS sg13_lv_nmos w=0.3u l=0.13u
xmin0 in nsk VSS VSS sg13_lv_nmos w=1u l=4u   ; five units of the diode: one unit
xmin1 in nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmin2 in nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmin3 in nsk VSS VSS sg13_lv_nmos w=1u l=4u
xmin4 in nsk VSS VSS sg13_lv_nmos w=1u l=4u

* current-limited inverter VHOLD -> hn
xmlp ls PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u      ; unit source, limits crowbar
xmlq hn VHOLD ls VDDA sg13_lv_pmos w=0.3u l=0.13u
xmln hn VHOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u   ; min L: least leak at 105 C

xinv HOTR hn VDD VSS sg13g2_inv_1

.include cts_output_wires.spice
.ends cts_output
