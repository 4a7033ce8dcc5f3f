v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder: VL = VREF*4/8, VH = VREF*7/8 from eight equal rppd units.
Unit: rppd w=1u l=76u, about 19.7 kOhm (260 Ohm/sq); 8 units = 158 kOhm, 5.1 uA from 0.80 V.
w=1u keeps the width term of the ratio small against l=76u (ratio error 3 sigma < 0.2%).
A shorted dummy unit at each end gives the end units the same neighbours as the inner ones.
Each tap has 2.0 pF of cap_cmim (36.5 um square) to VSS: a few times (not 20x) the gate capacitance that the
comparator's input pair swings at a crossing, so a crossing kicks the VL tap by 2.5-4.3 mV and the VH tap by
1.1-2.4 mV (ramp bench, extracted core, three corners, codes 2 and 29, mismatch included); the row vl_tap_kick
holds the VL kick at 5 mV, and the model carries both (DVTAP_L, DVTAP_H).} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VREF}
C {opin.sym} -200 -150 0 0 {name=p2 lab=VH}
C {opin.sym} -200 -100 0 0 {name=p3 lab=VL}
C {iopin.sym} -200 -50 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDT w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VREF}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=R8 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=VH}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R7 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=VH}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=n6}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R6 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=n6}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=n5}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R5 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=n5}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=VL}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R4 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=VL}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=n3}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=n3}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=n2}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=n1}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RDB w=1u l=76u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CVH model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=VH}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CVL model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l23 lab=VL}
C {lab_pin.sym} 1100 30 0 0 {name=l24 lab=VSS}
T {RDT: dummy, both ends on VREF: the top unit R8 sees a neighbour like the inner ones} -60 70 0 0 0.2 0.2 {}
T {R8..R1: 1u x 76u rppd, ~19.7 kOhm each: 158 kOhm loads VREF with 5.1 uA; long and 1 um wide for ratio matching} 40 110 0 0 0.2 0.2 {}
T {RDB: dummy, both ends on VSS, as RDT} 840 70 0 0 0.2 0.2 {}
T {CVH, CVL: 2.0 pF cap_cmim, the tap's kick at a crossing 2.5-4.3 mV (VL), held by row vl_tap_kick} 940 70 0 0 0.2 0.2 {}
