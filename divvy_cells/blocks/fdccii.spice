* fdccii: fully differential second-generation current conveyor with IAFCCM Z outputs
* V(XP) = V(Y1) - V(Y2) + V(Y3), V(XN) = -V(Y1) + V(Y2) + V(Y4), I(ZP) = I(XP), I(ZN) = I(XN)

.subckt fdccii VDD VSS IBIAS Y1 Y2 Y3 Y4 XP XN ZP ZN

* bias, 20 uA into IBIAS sets 5 uA/um in the reference diode
xbias_n IBIAS IBIAS VSS VSS guard_ring_n_m

* cascode gates: VCP from a long PMOS diode, VCN from a narrow NMOS diode, each at 20 uA
xbias_cp_sink VCP IBIAS VSS VSS guard_ring_n_m
xbias_cp VCP VCP VDD VDD guard_ring_p_cbias
xbias_cn_source VCN VCP VDD VDD guard_ring_p_cbias
xbias_cn VCN VCN VSS VSS guard_ring_n_cbias

* regulating loads of the IAFCCMs at a quarter of that density
xreg_p_sink RP IBIAS VSS VSS guard_ring_n_m
xreg_p1 RP RP VDD VDD guard_ring_p_m
xreg_p2 RP RP VDD VDD guard_ring_p_m
xreg_p3 RP RP VDD VDD guard_ring_p_m
xreg_p4 RP RP VDD VDD guard_ring_p_m
xreg_n_source RN RP VDD VDD guard_ring_p_m
xreg_n RN RN VSS VSS guard_ring_n_m

* sinks of the X outputs and their replicas, each under a cascode on VCN so that every sink has the
* same VDS whatever its drain
xsink_x IBIAS IBIAS KP KN VSS VSS array_cc_n_m
xcasc_sink_p XP VCN KP VSS guard_ring_n_casc
xcasc_sink_n XN VCN KN VSS guard_ring_n_casc
xsink_r IBIAS IBIAS KRP KRN VSS VSS array_cc_n_m
xcasc_rsink_p RXP VCN KRP VSS guard_ring_n_casc
xcasc_rsink_n RXN VCN KRN VSS guard_ring_n_casc

* XP half: pairs at Y1 - Y2 and Y3 - XP, mirror load, class-A output and its copy, both cascoded
xtail_p IBIAS IBIAS TP1 TP2 VSS VSS array_cc_n_tail
xpair_p1 Y1 Y2 GP LP TP1 VSS diff_pair_n_m
xpair_p2 Y3 XP GP LP TP2 VSS diff_pair_n_m
xload_p LP GP VDD simple_mirror_p_load
xout_p GP GP OXP OCP VDD VDD array_cc_p_m
xcasc_out_p XP VCP OXP VDD guard_ring_p_casc
xcasc_copy_p CP VCP OCP VDD guard_ring_p_casc
* the Miller capacitor meets GP through a PMOS and an NMOS in triode, in parallel, whose resistance
* moves the capacitor's right-half-plane zero into the left half-plane. The PMOS loses its drive as
* V(GP) falls at low supply and in the cold, and the NMOS, whose gate is on VDD, gains it, so the pair
* holds its resistance where the follower with nothing on X needs it.
xnull_p GP VSS MP GP guard_ring_p_null
xnulln_p GP VDD MP VSS guard_ring_n_null
xmiller_p XP MP XP XP guard_ring_p_miller

* replica of the XP output stage with no input: its X device is a diode on the replica sink, so its
* copy carries the X sink's current, which the ZP sink takes
xrep_p RXP RXP ORP ORCP VDD VDD array_cc_p_m
xcasc_rep_p RXP VCP ORP VDD guard_ring_p_casc
xcasc_repcopy_p SP VCP ORCP VDD guard_ring_p_casc

* ZP: the copy is folded through an NMOS IAFCCM into a PMOS IAFCCM, because one mirror alone would
* give I(ZP) = -I(XP). The Z sink is an NMOS IAFCCM fed by the replica's copy.
xfold_p CP FP RP VDD VSS iafccm_n_m
xzsource_p FP ZP RN VDD VSS iafccm_p_m
xzsink_p SP ZP RP VDD VSS iafccm_n_m

* XN half: pairs at Y2 - Y1 and Y4 - XN
xtail_n IBIAS IBIAS TN1 TN2 VSS VSS array_cc_n_tail
xpair_n1 Y2 Y1 GN LN TN1 VSS diff_pair_n_m
xpair_n2 Y4 XN GN LN TN2 VSS diff_pair_n_m
xload_n LN GN VDD simple_mirror_p_load
xout_n GN GN OXN OCN VDD VDD array_cc_p_m
xcasc_out_n XN VCP OXN VDD guard_ring_p_casc
xcasc_copy_n CN VCP OCN VDD guard_ring_p_casc
xnull_n GN VSS MN GN guard_ring_p_null
xnulln_n GN VDD MN VSS guard_ring_n_null
xmiller_n XN MN XN XN guard_ring_p_miller
xrep_n RXN RXN ORN ORCN VDD VDD array_cc_p_m
xcasc_rep_n RXN VCP ORN VDD guard_ring_p_casc
xcasc_repcopy_n SN VCP ORCN VDD guard_ring_p_casc

* ZN
xfold_n CN FN RP VDD VSS iafccm_n_m
xzsource_n FN ZN RN VDD VSS iafccm_p_m
xzsink_n SN ZN RP VDD VSS iafccm_n_m

.ends fdccii
