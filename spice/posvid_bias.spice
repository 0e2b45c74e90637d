* Posvid bias: x8 mirror, unit-matched PMOS master, cascode gate and power-down clamps

.subckt posvid_bias VDDA VSS IREF PD VBP VBC VHOLD

* IREF diode, cascoded
* W/L = 10 keeps Vdsat near 0.1 V at 10 uA. L = 2 limits the mirror's CLM error and the gate
* area stays small enough for IREF to charge in about 0.1 us at wake. The cascode holds the diode
* at the same VDS as the sinks, so the x8 ratio holds at every corner.
XN_DIODE diode_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_CASCODE_IN IREF VCN diode_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* x8 sink into VBP, cascoded
* Eight copies of the diode, so the ratio is exact by construction. Without a cascode the sinks'
* drain is VBP, which follows VDDA, and the full scale moved 10 %/V. Each sink's cascode is the
* input cascode's copy, so the sinks sit at 0.17 V at slow_cold (Vdsat 0.08 V), under VBP's
* 0.28 V, and the cascodes keep 0.11 V (Vdsat 0.06 V).
XN_SINK0 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK1 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK2 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK3 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK4 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK5 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK6 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_SINK7 sink_mid IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN_CASCODE0 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE1 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE2 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE3 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE4 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE5 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE6 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN_CASCODE7 VBP VCN sink_mid VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode gate
* A diode of 1.5/1 at the input cascode's current, so at about seven times the cascodes' current
* density. Its VGS exceeds theirs by a near-PTAT step, 0.17 V at slow_cold and 0.23 V at fast_hot,
* which sets the sinks' VDS and grows where VBP does. The lvt feed copies the VBC branch and is off
* in power-down with it.
XP_VCN VCN VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN_VCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PMOS master
* 80 separate array units (1 uA each) so that the master matches the array unit for unit
* and every unit takes its own mismatch draw.
XP_MASTER0 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER1 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER2 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER3 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER4 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER5 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER6 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER7 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER8 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER9 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER10 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER11 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER12 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER13 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER14 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER15 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER16 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER17 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER18 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER19 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER20 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER21 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER22 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER23 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER24 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER25 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER26 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER27 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER28 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER29 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER30 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER31 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER32 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER33 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER34 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER35 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER36 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER37 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER38 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER39 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER40 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER41 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER42 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER43 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER44 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER45 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER46 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER47 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER48 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER49 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER50 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER51 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER52 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER53 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER54 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER55 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER56 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER57 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER58 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER59 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER60 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER61 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER62 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER63 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER64 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER65 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER66 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER67 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER68 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER69 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER70 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER71 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER72 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER73 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER74 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER75 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER76 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER77 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER78 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP_MASTER79 master_mid VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* master cascode
* 20 copies of the array cascode (w=12 l=1), each at the 4 uA of a unary cell, so master_mid sits at
* the same voltage as an array cell's midpoint.
XP_CASCODE0 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE1 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE2 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE3 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE4 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE5 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE6 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE7 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE8 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE9 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE10 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE11 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE12 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE13 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE14 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE15 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE16 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE17 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE18 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP_CASCODE19 VBP VBC master_mid VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascode gate
* An lvt diode at about 12 times the cascode's current density. Its threshold cancels the
* cascode's at every corner, so the units keep a VSD of the overdrive difference, 0.39 to
* 0.55 V. L = 1.25 sets that difference, VBC is then 0.41 V at slow_cold.
XN_VBC VBC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP_VBC VBC VBC VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold bias of the switch drivers
* One array unit feeds 40 copies of the drivers' hold sink, so every sink takes 25 nA. Its
* drain needs no cascode, since the hold current only sets the off gate's level.
XP_HOLD VHOLD VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XN_HOLD0 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD1 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD2 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD3 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD4 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD5 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD6 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD7 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD8 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD9 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD10 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD11 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD12 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD13 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD14 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD15 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD16 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD17 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD18 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD19 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD20 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD21 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD22 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD23 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD24 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD25 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD26 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD27 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD28 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD29 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD30 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD31 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD32 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD33 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD34 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD35 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD36 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD37 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD38 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_HOLD39 VHOLD VHOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PD inverter
* Minimum width and L = 2 keep leakage low when PD sits 0.1 V below VDDA.
XP_INV pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN_INV pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
* The IREF clamp sinks the reference's 10 uA at a few mV, which keeps every mirror off.
XN_CLAMP_IREF IREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP and VBC clamps are long enough that their leakage while active is negligible.
XP_CLAMP_VBP VBP pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP_CLAMP_VBC VBC pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The hold clamp only has to hold VHOLD against leakage, since the VBP clamp has already turned off
* the hold diode's feed.
XN_CLAMP_VHOLD VHOLD PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends posvid_bias
