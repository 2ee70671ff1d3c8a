* cts_sample: phases, reset injection, sample and hold
.subckt cts_sample VDDA VSS CLK PBIAS VB VCMP VHOLD

* clock inverter
xmc1p clkb CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmc1n clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SMP delay ramp: unit source into Cr while CLK high
xmrs rs PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u      ; unit source, 30 nA
xmrp ramp clkb rs VDDA sg13_lv_pmos w=0.3u l=0.13u
xmrn ramp clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; fast reset while CLK low
xcr ramp VSS cap_cmim w=7u l=7u                       ; 74 fF: 30 nA x 2 us over a 0.8 V trip

* ramp detector, tripping at VDDA-|Vgs,p|: its ramp time tracks the unit current
* the pull-down is a 30 nA mirror, so every crowbar path through xmp1 is limited
xmb1 nbs PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u     ; unit source, mirror input
xmb2 nbt clkb nbs VDDA sg13_lv_pmos w=0.3u l=0.13u
xmb3 nb d nbt VDDA sg13_lv_pmos w=0.3u l=0.13u      ; mirror only from CLK rise to the trip
xmb4 nb nb VSS VSS sg13_lv_nmos w=0.3u l=1u         ; diode
xmp1 db ramp VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u  ; trip where it falls below 30 nA
xmn1 db ramp nn VSS sg13_lv_nmos w=0.3u l=0.13u
xmn2 nn nb VSS VSS sg13_lv_nmos w=0.3u l=1u         ; 30 nA starve, copy of xmb4
xmk3 db d nk VSS sg13_lv_nmos w=0.3u l=0.13u        ; keeper: holds db low after the trip
xmk4 nk CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; released while CLK low

* d = not db, high after the delay
xmd1p d db VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmd1n d db VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* smpb = nand(CLK, db, rstb)
xms1p smpb CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xms2p smpb db VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xms3p smpb rstb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xms1n smpb CLK s1 VSS sg13_lv_nmos w=0.3u l=0.13u
xms2n s1 db s2 VSS sg13_lv_nmos w=0.3u l=0.13u
xms3n s2 rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmsip smp smpb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmsin smp smpb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* non-overlap: nsd rises a few ns after smp has fallen
xmg1p g1 smp VDDA VDDA sg13_lv_pmos w=0.15u l=4u    ; long L, weak: 10 ns a stage
xmg1n g1 smp VSS VSS sg13_lv_nmos w=0.15u l=4u
xmg2p g2 g1 VDDA VDDA sg13_lv_pmos w=0.15u l=4u
xmg2n g2 g1 VSS VSS sg13_lv_nmos w=0.15u l=4u
xmg3p nsd g2 VDDA VDDA sg13_lv_pmos w=0.15u l=4u
xmg3n nsd g2 VSS VSS sg13_lv_nmos w=0.15u l=4u

* RST length: a second ramp from the end of SMP, held at 0 V until db falls
xmqs qs PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u      ; unit source
xmqp ramp2 db qs VDDA sg13_lv_pmos w=0.3u l=0.13u
xmqn ramp2 db VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcq ramp2 VSS cap_cmim w=8u l=8u                     ; 96 fF: RST 2.5 us at tt, 2.8 us at ss_cold

* second detector, as the first; eb falls when RST is over
xme1 nes PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u     ; unit source, mirror input
xme2 net db nes VDDA sg13_lv_pmos w=0.3u l=0.13u
xme3 ne e net VDDA sg13_lv_pmos w=0.3u l=0.13u      ; mirror only from the end of SMP to the trip
xme4 ne ne VSS VSS sg13_lv_nmos w=0.3u l=1u         ; diode
xmq1 eb ramp2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmq2 eb ramp2 en VSS sg13_lv_nmos w=0.3u l=0.13u
xmq3 en ne VSS VSS sg13_lv_nmos w=0.3u l=1u         ; 30 nA starve
xmq4 eb e ek VSS sg13_lv_nmos w=0.3u l=0.13u        ; keeper
xmq5 ek CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u     ; released while CLK low
xmq6p e eb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmq6n e eb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* rstb = nand(CLK, d, nsd, eb)
xmr1p rstb CLK VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmr2p rstb d VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmr3p rstb nsd VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmr4p rstb eb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xmr1n rstb CLK r1 VSS sg13_lv_nmos w=0.3u l=0.13u
xmr2n r1 d r2 VSS sg13_lv_nmos w=0.3u l=0.13u
xmr3n r2 nsd r3 VSS sg13_lv_nmos w=0.3u l=0.13u
xmr4n r3 eb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* reset injection: 14 units' width for the RST time, T switch into VB
* Sized for twice the charge that lifts VB, with VN on it, from the collapsed loop to point A
* 1 C below the trimmed fold at 1.08 V (0.47 pC at ss_cold, the most; row reset_margin).
* The charge scales with the gate area on VN, so retune by this width. More lifts VB close to
* VDDA at the end of RST on the guarded core, which costs power and stalled transients.
xmi ri PBIAS VDDA VDDA sg13_lv_pmos w=14u l=4u
xmt1 rt rstb ri VDDA sg13_lv_pmos w=0.3u l=0.13u
xmt2 VB rstb rt VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u  ; off with vds near 0
xmt3 rt rstb VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; grounds rt while RST low

* sample: T switch VCMP - m - VHOLD
xma1n m smp VCMP VSS sg13_lv_nmos w=0.3u l=0.13u
xma1p m smpb VCMP VDDA sg13_lv_pmos w=0.3u l=0.13u
xma2n VHOLD smp m VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u   ; min junction on VHOLD
xma2p VHOLD smpb m VDDA sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=1u pd=1u ; min junction on VHOLD
xch VHOLD VSS cap_cmim w=3.5u l=3.5u                  ; 18 fF: 30 nA x 2 us fills 45 fF, margin 2x

* hold guard: m follows VHOLD while SMP is low, so xma2 sees no vds
xmhs hs PBIAS VDDA VDDA sg13_lv_pmos w=1u l=4u      ; unit source, starves hb during a change
xmhp hb VHOLD hs VDDA sg13_lv_pmos w=0.15u l=0.13u
xmhn hb VHOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* enabled only while smp and its delayed copy are both low: no race with xma2
xmk0p k0 g2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xmk1p k1 smp k0 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmk2p m hb k1 VDDA sg13_lv_pmos w=0.15u l=0.13u
xmk2n m hb k2 VSS sg13_lv_nmos w=0.15u l=0.13u
xmk1n k2 smpb k3 VSS sg13_lv_nmos w=0.15u l=0.13u
xmk0n k3 nsd VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.include cts_sample_wires.spice
.ends cts_sample
