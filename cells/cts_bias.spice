* cts_bias: self-cascode nanoamp current reference with start-up
* I = i_f 2 n mu Cox (W/L)_scm UT^2: the weak-inversion pair M3/M4 holds
* x at a PTAT voltage, which fixes the inversion level of the self-cascode
* M2 (top) / M1 (bottom); no threshold in the result, no resistor.
.subckt cts_bias VDDA VSS PBIAS
* PMOS mirror, three legs of 24 nA; 13.6 um2 each for mirror matching
xmpm PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=1.7u l=8u  $ unit (1/4) gives 1.23 x leg = 30 nA
xmpa n PBIAS VDDA VDDA sg13_lv_pmos w=1.7u l=8u      $ copy of master, pair leg
xmpb g PBIAS VDDA VDDA sg13_lv_pmos w=1.7u l=8u      $ copy of master, self-cascode leg
* PTAT pair, weak inversion, K = 8
xm3 n n VSS VSS sg13_lv_nmos w=2u l=8u               $ 16 um2: offset on x, low DIBL
xm4 PBIAS n x VSS sg13_lv_nmos w=16u l=8u ng=8       $ K = 8 units of xm3
* self-cascode, W/L = 0.54/30 each side sets 24 nA
* stacks of three: the kit's L stops at 10 um
xm2a g g x2a VSS sg13_lv_nmos w=0.54u l=10u          $ top, one leg
xm2b x2a g x2b VSS sg13_lv_nmos w=0.54u l=10u
xm2c x2b g x VSS sg13_lv_nmos w=0.54u l=10u
xm1a x g x1a VSS sg13_lv_nmos w=0.54u l=10u          $ bottom, both legs
xm1b x1a g x1b VSS sg13_lv_nmos w=0.54u l=10u
xm1c x1b g VSS VSS sg13_lv_nmos w=0.54u l=10u
* start-up: s starts at 0 V, injectors lift n and g until the mirror charges s
xms s PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=4u       $ 15 nA: s high in about 5 us
xcs s VSS cap_cmim w=8u l=8u                         $ 95 fF; MIM, a MOS gate leaks 25 nA hot
xi1 n s VDDA VDDA sg13_lv_pmos w=0.15u l=1u          $ both n and g needed to start
xi2 g s VDDA VDDA sg13_lv_pmos w=0.15u l=1u          $ off at s = VDDA: pA

.include cts_bias_wires.spice
.ends
