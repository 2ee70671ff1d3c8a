* cts_core first cut
.subckt cts_core VDDA VSS VB VN CODE0 CODE1 CODE2 CODE3
xm1 VB vp VDDA VDDA sg13_lv_pmos w=2u l=4u
xm2 vp vp VDDA VDDA sg13_lv_pmos w=2u l=4u
xm3 VB VB VN VSS sg13_lv_nmos w=1u l=2u
xm5 VN VN VSS VSS sg13_lv_nmos w=2u l=2u
xm4 vp VB x VSS sg13_lv_nmos w=1u l=2u
xm6 x VN s VSS sg13_lv_nmos w=16u l=2u
xm7a s VB s1 VSS sg13_lv_nmos w=0.5u l=10u
xm7b s1 VB s2 VSS sg13_lv_nmos w=0.5u l=10u
xm7c s2 VB s3 VSS sg13_lv_nmos w=0.5u l=10u
xm7d s3 VB VSS VSS sg13_lv_nmos w=0.5u l=10u
.ends
