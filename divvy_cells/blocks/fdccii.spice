* fdccii: fully differential second-generation current conveyor with IAFCCM Z outputs
* V(XP) = V(Y1) - V(Y2) + V(Y3), V(XN) = -V(Y1) + V(Y2) + V(Y4), I(ZP) = I(XP), I(ZN) = I(XN)

.subckt fdccii VDD VSS IBIAS Y1 Y2 Y3 Y4 XP XN ZP ZN

* bias, 20 uA into IBIAS sets 5 uA/um in the reference diode
xbias_n IBIAS IBIAS VSS VSS guard_ring_n_m
xbias_p_sink BP IBIAS VSS VSS guard_ring_n_m
xbias_p BP BP VDD VDD guard_ring_p_m

* regulating loads of the IAFCCMs at a quarter of that density
xreg_p_sink RP IBIAS VSS VSS guard_ring_n_m
xreg_p1 RP RP VDD VDD guard_ring_p_m
xreg_p2 RP RP VDD VDD guard_ring_p_m
xreg_p3 RP RP VDD VDD guard_ring_p_m
xreg_p4 RP RP VDD VDD guard_ring_p_m
xreg_n_source RN RP VDD VDD guard_ring_p_m
xreg_n RN RN VSS VSS guard_ring_n_m

* sinks of the X outputs and sources for the Z sinks
xsink_x IBIAS IBIAS XP XN VSS VSS array_cc_n_m
xsource_z BP BP SP SN VDD VDD array_cc_p_m

* XP half: pairs at Y1 - Y2 and Y3 - XP, mirror load, class-A output with its copy
xtail_p IBIAS IBIAS TP1 TP2 VSS VSS array_cc_n_tail
xpair_p1 Y1 Y2 GP LP TP1 VSS diff_pair_n_m
xpair_p2 Y3 XP GP LP TP2 VSS diff_pair_n_m
xload_p LP GP VDD simple_mirror_p_load
xout_p GP GP XP CP VDD VDD array_cc_p_m
xmiller_p XP GP XP XP guard_ring_p_miller

* ZP: the copy is folded through an NMOS IAFCCM into a PMOS IAFCCM, because one mirror alone would
* give I(ZP) = -I(XP). The Z sink is an NMOS IAFCCM fed with the X sink's current from xsource_z.
xfold_p CP FP RP VDD VSS iafccm_n_m
xzsource_p FP ZP RN VDD VSS iafccm_p_m
xzsink_p SP ZP RP VDD VSS iafccm_n_m

* XN half: pairs at Y2 - Y1 and Y4 - XN
xtail_n IBIAS IBIAS TN1 TN2 VSS VSS array_cc_n_tail
xpair_n1 Y2 Y1 GN LN TN1 VSS diff_pair_n_m
xpair_n2 Y4 XN GN LN TN2 VSS diff_pair_n_m
xload_n LN GN VDD simple_mirror_p_load
xout_n GN GN XN CN VDD VDD array_cc_p_m
xmiller_n XN GN XN XN guard_ring_p_miller

* ZN
xfold_n CN FN RP VDD VSS iafccm_n_m
xzsource_n FN ZN RN VDD VSS iafccm_p_m
xzsink_n SN ZN RP VDD VSS iafccm_n_m

.ends fdccii
