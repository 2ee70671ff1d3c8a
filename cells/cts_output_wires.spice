* cts_output: estimated wire loads, about 0.15 fF a micron of Metal1/2
cw_vp VP VSS 6f          ; from the core's mirror, about 40 um
cw_cmp cmp VSS 1f        ; local, three copies and the sink
cw_nsk nsk VSS 2f        ; diode, sink and starve gates
cw_vcmp VCMP VSS 5f      ; to the sample switch, about 30 um
cw_vhold VHOLD VSS 2f    ; hold capacitor to the inverter input
cw_hn hn VSS 1f          ; local
cw_hotr HOTR VSS 10f     ; out to the trim logic, about 60 um
