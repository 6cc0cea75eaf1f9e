.subckt bias iref vbp vbp_load vref vdd vss

* NMOS LOW-VOLTAGE CASCODE MIRROR
* Rb holds the cascode gates above the mirror gates. The bottom devices then sit near
* their vdsat, because at 1.0 V and 125 C the whole stack under vbp gets only 0.27 V.
XRb iref gate_mirror vss rppd w=0.5u l=14u
XMcascode_in gate_mirror iref source_in vss sg13_lv_nmos w=64u l=0.5u ng=8    ; weak inversion, low vdsat
XMmirror_in source_in gate_mirror vss vss sg13_lv_nmos w=16u l=8u ng=2
XMcascode_ref vbp iref source_ref vss sg13_lv_nmos w=64u l=0.5u ng=8
XMmirror_ref source_ref gate_mirror vss vss sg13_lv_nmos w=16u l=8u ng=2
XMcascode_load vbp_load iref source_load vss sg13_lv_nmos w=64u l=0.5u ng=8
XMmirror_load source_load gate_mirror vss vss sg13_lv_nmos w=16u l=8u ng=2
XMcascode_gen gate_gen iref source_gen vss sg13_lv_nmos w=32u l=0.5u ng=4     ; half a copy, 5 uA
XMmirror_gen source_gen gate_mirror vss vss sg13_lv_nmos w=8u l=8u ng=1

* PMOS REFERENCE UNIT
XMreference vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XCvbp1 vbp vdd cap_cmim w=30u l=30u
XCvbp2 vbp vdd cap_cmim w=30u l=30u
XCvbp3 vbp vdd cap_cmim w=30u l=30u

* PULL-UP REFERENCE
* a quarter of the unit's current density, for the op-amps' class-AB pull-ups, whose drain is
* only 0.23 V below vdd at the top of the output swing
XMreference_load vbp_load vbp_load vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
XCvbp_load1 vbp_load vdd cap_cmim w=30u l=30u
XCvbp_load2 vbp_load vdd cap_cmim w=30u l=30u
XCvbp_load3 vbp_load vdd cap_cmim w=30u l=30u

* VREF CURRENT
XMgen_diode gate_gen gate_gen vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMgen_source follow gate_gen vdd vdd sg13_lv_pmos w=16u l=4u ng=2

* VREF REPLICA
* 5 uA into 20 resistor units sets vref. The replica runs at the follower's current density,
* so the follower source copies the quiet node.
XMreplica follow follow quiet vss sg13_lv_nmos w=12u l=2u ng=1
XR1_1 quiet r1 vss rppd w=1u l=7.25u
XR1_2 r1 r2 vss rppd w=1u l=7.25u
XR1_3 r2 r3 vss rppd w=1u l=7.25u
XR1_4 r3 r4 vss rppd w=1u l=7.25u
XR1_5 r4 r5 vss rppd w=1u l=7.25u
XR1_6 r5 r6 vss rppd w=1u l=7.25u
XR1_7 r6 r7 vss rppd w=1u l=7.25u
XR1_8 r7 r8 vss rppd w=1u l=7.25u
XR1_9 r8 r9 vss rppd w=1u l=7.25u
XR1_10 r9 r10 vss rppd w=1u l=7.25u
XR1_11 r10 r11 vss rppd w=1u l=7.25u
XR1_12 r11 r12 vss rppd w=1u l=7.25u
XR1_13 r12 r13 vss rppd w=1u l=7.25u
XR1_14 r13 r14 vss rppd w=1u l=7.25u
XR1_15 r14 r15 vss rppd w=1u l=7.25u
XR1_16 r15 r16 vss rppd w=1u l=7.25u
XR1_17 r16 r17 vss rppd w=1u l=7.25u
XR1_18 r17 r18 vss rppd w=1u l=7.25u
XR1_19 r18 r19 vss rppd w=1u l=7.25u
XR1_20 r19 vss vss rppd w=1u l=7.25u

* replica decoupling
* The follower gate-source capacitance couples every vref kick into follow. These caps keep
* that share small and also filter the noise of the 39 kohm chain.
XCquiet1 quiet vss cap_cmim w=30u l=30u
XCquiet2 quiet vss cap_cmim w=30u l=30u
XCquiet3 quiet vss cap_cmim w=30u l=30u
XCfollow1 follow vss cap_cmim w=30u l=30u
XCfollow2 follow vss cap_cmim w=30u l=30u
XCfollow3 follow vss cap_cmim w=30u l=30u
XCfollow4 follow vss cap_cmim w=30u l=30u
XCfollow5 follow vss cap_cmim w=30u l=30u
XCfollow6 follow vss cap_cmim w=30u l=30u

* VREF FOLLOWER
* The follower lowers the vref source impedance to about 1.3 kohm, so that vref recovers from
* the reset kicks within a few cycles. The kicks are common to both halves. Its drain sits on vdd,
* so DIBL moves vref by about 20 mV/V with the supply.
XMfollower vdd follow vref vss sg13_lv_nmos w=84u l=2u ng=7    ; 7 replicas, about 33 uA
XR2_1 vref r2_1 vss rppd w=1u l=7.25u                          ; three units, 5.8 kohm
XR2_2 r2_1 r2_2 vss rppd w=1u l=7.25u
XR2_3 r2_2 vss vss rppd w=1u l=7.25u
XCvref1 vref vss cap_cmim w=50u l=50u
XCvref2 vref vss cap_cmim w=50u l=50u
XCvref3 vref vss cap_cmim w=50u l=50u
XCvref4 vref vss cap_cmim w=50u l=50u
XCvref5 vref vss cap_cmim w=50u l=50u
XCvref6 vref vss cap_cmim w=50u l=50u
XCvref7 vref vss cap_cmim w=50u l=50u
XCvref8 vref vss cap_cmim w=50u l=50u

.ends bias
