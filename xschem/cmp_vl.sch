v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_vl: RST high while RAMP < VL (0.40 V). PMOS input pair (0.40 V inputs leave no headroom for NMOS at 1.08 V).
Chain: two rppd-loaded PMOS preamps (gain about 4 and 2.5), a PMOS pair with an NMOS mirror load, a class-A NMOS
inverter with a PMOS current-source load, three inverters. Every current is a PMOS mirror of the diode MB, which carries
the 2.5 uA that the core sinks from IB; every mirror has MB's L (1 um) and density (0.25 uA/um).
Delay-compensating threshold: the RAMP-side input device M1 has 9 fingers against M2's 8 (the same finger, a matched,
deliberate imbalance), so RST trips with RAMP about 6-7 mV above the VL tap (offset bench, typ/fast); the ramp's
minimum is the trip level less slope x delay, and the shift centres it (and covers the tap's kick at the crossing).
Rest state (RAMP above VL): o3 low, MN7 off, o4 high, so the class-A stage draws no current at rest.
Balance: MN7 is one finger of MN5's two (k=1/2) and MP7 a quarter of MT3 (same 5u/1u unit), so MN7's current equals
MP7's exactly when the mirror stage balances, at every corner.
Currents: IB 2.5, stage 1 30, stage 2 10, stage 3 30 uA: about 70 uA at rest at typ (cmp_vl_delay, idd_ua; the plan had
55 uA; the current cut from the bias legs pays for stage 3's 15 uA more: its slewing set much of the delay).
CW1..CW12: estimated wire load, 2 fF on every internal net.
Simulated on the schematic (benches/blocks/cmp_vl_delay.sp, 6.4 V/us; cmp_vl_offset.sp): figures in doc/design-notes.md, 6.} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=RAMP}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=VL}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=IB}
C {opin.sym} -400 -50 0 0 {name=p6 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MB: diode at IB, carries the 2.5 uA the core sinks; 2 fingers of 5u/1u (0.25 uA/um): half the density of 5u/1u lowers every tail's Vdsat, which gave MT1 its headroom at slow (DR5)} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT1 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {MT1: stage-1 tail 30 uA, 24 fingers of MB's 5u/1u unit; the current sets stage 1's gm/C; at 0.25 uA/um and with the pair at L=0.5u its Vsd - Vdsat is about 51 mV at slow (cmp_vl_delay, vmargin_tail1_mv; rule 50 mV)} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=0.5u w=27u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=o1m}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=RAMP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=s1}
T {M1: input pair (RAMP), 9 fingers of 3u/0.5u against M2's 8: the deliberate, matched imbalance that trips RST with RAMP 6-7 mV above the tap (delay compensation); L=0.5u: lower Vsg at slow for MT1's headroom, less gate charge (tap kick 4 mV, not 6) and a faster o1 than 0.75u; W*L 13.5 um2: the pair's 3 sigma about 2.6 mV} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2 l=0.5u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=o1p}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=VL}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=s1}
T {M2: input pair (VL tap), 8 fingers of M1's 3u/0.5u, a separate instance so it mismatches independently} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1A w=0.5u l=36u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=o1m}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
T {R1A: stage-1 load, rppd 72 sq, about 19 kOhm at 15 uA a side (o1 CM about 0.28 V): gain about 4, so stage 2 and 3 offsets are divided by more; longer R slowed o1} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R1B w=0.5u l=36u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=o1p}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=VSS}
T {R1B: stage-1 load, the same as R1A. Both preamps' loads sit in an n-well tied to VDD (body VDD): this keeps the
resistor-to-body voltage inside the range of the kit's resistor model (r3_cmc warns above vmax when the
body is VSS) and shields the loads from substrate noise; with the ramp bench's integration settings it
stopped the transient runs' timestep failures (doc/design-notes.md, 4)} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MT2 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 2420 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l23 lab=IB}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=VDD}
T {MT2: stage-2 tail 10 uA, 8 fingers of MB's 5u/1u unit} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M3 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l25 lab=o2m}
C {lab_pin.sym} 2820 -30 0 0 {name=l26 lab=s2}
C {lab_pin.sym} 2780 0 0 0 {name=l27 lab=o1m}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=s2}
T {M3: stage-2 pair 3u/0.3u (0.9 um2): 1.5x the area of the earlier 2u/0.3u pair, for offset; larger pairs (6u/0.5u) loaded o1 and cost 0.4 ns} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M4 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l29 lab=o2p}
C {lab_pin.sym} 20 470 0 0 {name=l30 lab=s2}
C {lab_pin.sym} -20 500 0 0 {name=l31 lab=o1p}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=s2}
T {M4: stage-2 pair, the same as M3} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=R2A w=0.5u l=58u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 0 {name=l33 lab=o2m}
C {lab_pin.sym} 400 530 0 0 {name=l34 lab=VSS}
T {R2A: stage-2 load, rppd 116 sq, about 30 kOhm: gain about 2.5 at 5 uA a side, output CM about 0.15 V} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=R2B w=0.5u l=58u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l35 lab=o2p}
C {lab_pin.sym} 800 530 0 0 {name=l36 lab=VSS}
T {R2B: stage-2 load, the same as R2A} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MT3 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 1220 470 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l39 lab=IB}
C {lab_pin.sym} 1220 500 0 0 {name=l40 lab=VDD}
T {MT3: stage-3 tail 30 uA, 24 fingers of MB's 5u/1u unit (L as MB: the 0.5u tail mirrored from a 1u diode was not a ratio); twice the earlier 15 uA: o3's slew from rest to the balance point was the largest single delay (0.77 of 2.73 ns at typ); the class-A load MP7 is 6 of the same fingers} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M5 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l41 lab=d5}
C {lab_pin.sym} 1620 470 0 0 {name=l42 lab=s3}
C {lab_pin.sym} 1580 500 0 0 {name=l43 lab=o2p}
C {lab_pin.sym} 1620 500 0 0 {name=l44 lab=s3}
T {M5: mirror-stage pair 2u/0.25u: small gate load on stage 2 (4u/0.4u cost 0.45 ns); L 0.25 for offset} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M6 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l45 lab=o3}
C {lab_pin.sym} 2020 470 0 0 {name=l46 lab=s3}
C {lab_pin.sym} 1980 500 0 0 {name=l47 lab=o2m}
C {lab_pin.sym} 2020 500 0 0 {name=l48 lab=s3}
T {M6: mirror-stage pair, the same as M5; its drain o3 drives the class-A gate} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MN5 l=0.25u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l49 lab=d5}
C {lab_pin.sym} 2420 530 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2380 500 0 0 {name=l51 lab=d5}
C {lab_pin.sym} 2420 500 0 0 {name=l52 lab=VSS}
T {MN5: mirror diode, 2 fingers of 1u/0.25u at 15 uA a side: twice the area of one finger for offset; 2u/0.5u cost 0.45 ns} 2340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MN6 l=0.25u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l53 lab=o3}
C {lab_pin.sym} 2820 530 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2780 500 0 0 {name=l55 lab=d5}
C {lab_pin.sym} 2820 500 0 0 {name=l56 lab=VSS}
T {MN6: mirror output, the same as MN5 (2 fingers of 1u/0.25u); o3 low at rest} 2740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN7 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l57 lab=o4}
C {lab_pin.sym} 20 1030 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l59 lab=o3}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=VSS}
T {MN7: class-A NMOS, one finger of MN5's two (1u/0.25u, k=1/2): with o3 = d5 it carries half the balanced half-current, 7.5 uA, equal to MP7: trips at the mirror stage's balance at every corner; one finger keeps o3's load small} -60 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP7 l=1u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l61 lab=o4}
C {lab_pin.sym} 420 970 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l63 lab=IB}
C {lab_pin.sym} 420 1000 0 0 {name=l64 lab=VDD}
T {MP7: class-A load, 6 fingers of MB's 5u/1u unit (7.5 uA, a quarter of MT3): equal to MN7 at the mirror stage's balance; o4 high at rest with MN7 off, no static current at rest} 340 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l65 lab=o5}
C {lab_pin.sym} 820 1030 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 780 1000 0 0 {name=l67 lab=o4}
C {lab_pin.sym} 820 1000 0 0 {name=l68 lab=VSS}
T {MN8: inverter 1 (0.5u/1u), minimum-ish} 740 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l69 lab=o5}
C {lab_pin.sym} 1220 970 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l71 lab=o4}
C {lab_pin.sym} 1220 1000 0 0 {name=l72 lab=VDD}
T {MP8: inverter 1 pull-up} 1140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l73 lab=o6}
C {lab_pin.sym} 1620 1030 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1580 1000 0 0 {name=l75 lab=o5}
C {lab_pin.sym} 1620 1000 0 0 {name=l76 lab=VSS}
T {MN9: inverter 2 (0.5u/1u)} 1540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l77 lab=o6}
C {lab_pin.sym} 2020 970 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l79 lab=o5}
C {lab_pin.sym} 2020 1000 0 0 {name=l80 lab=VDD}
T {MP9: inverter 2 pull-up} 1940 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l81 lab=RST}
C {lab_pin.sym} 2420 1030 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2380 1000 0 0 {name=l83 lab=o6}
C {lab_pin.sym} 2420 1000 0 0 {name=l84 lab=VSS}
T {MN10: output inverter (1u/2u), drives the latch's NOR input and wire} 2340 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MP10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 0 {name=l85 lab=RST}
C {lab_pin.sym} 2820 970 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 2780 1000 0 0 {name=l87 lab=o6}
C {lab_pin.sym} 2820 1000 0 0 {name=l88 lab=VDD}
T {MP10: output inverter pull-up} 2740 1070 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 0 {name=lw1a lab=s1}
C {lab_pin.sym} 0 1530 0 0 {name=lw1b lab=VSS}
T {CW1: estimated wire load on s1} -60 1570 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1470 0 0 {name=lw2a lab=o1m}
C {lab_pin.sym} 400 1530 0 0 {name=lw2b lab=VSS}
T {CW2: estimated wire load on o1m} 340 1570 0 0 0.2 0.2 {}
C {capa.sym} 800 1500 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1470 0 0 {name=lw3a lab=o1p}
C {lab_pin.sym} 800 1530 0 0 {name=lw3b lab=VSS}
T {CW3: estimated wire load on o1p} 740 1570 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 0 {name=lw4a lab=s2}
C {lab_pin.sym} 1200 1530 0 0 {name=lw4b lab=VSS}
T {CW4: estimated wire load on s2} 1140 1570 0 0 0.2 0.2 {}
C {capa.sym} 1600 1500 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1470 0 0 {name=lw5a lab=o2m}
C {lab_pin.sym} 1600 1530 0 0 {name=lw5b lab=VSS}
T {CW5: estimated wire load on o2m} 1540 1570 0 0 0.2 0.2 {}
C {capa.sym} 2000 1500 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1470 0 0 {name=lw6a lab=o2p}
C {lab_pin.sym} 2000 1530 0 0 {name=lw6b lab=VSS}
T {CW6: estimated wire load on o2p} 1940 1570 0 0 0.2 0.2 {}
C {capa.sym} 2400 1500 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1470 0 0 {name=lw7a lab=s3}
C {lab_pin.sym} 2400 1530 0 0 {name=lw7b lab=VSS}
T {CW7: estimated wire load on s3} 2340 1570 0 0 0.2 0.2 {}
C {capa.sym} 2800 1500 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 1470 0 0 {name=lw8a lab=d5}
C {lab_pin.sym} 2800 1530 0 0 {name=lw8b lab=VSS}
T {CW8: estimated wire load on d5} 2740 1570 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 0 {name=lw9a lab=o3}
C {lab_pin.sym} 0 2030 0 0 {name=lw9b lab=VSS}
T {CW9: estimated wire load on o3} -60 2070 0 0 0.2 0.2 {}
C {capa.sym} 400 2000 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1970 0 0 {name=lw10a lab=o4}
C {lab_pin.sym} 400 2030 0 0 {name=lw10b lab=VSS}
T {CW10: estimated wire load on o4} 340 2070 0 0 0.2 0.2 {}
C {capa.sym} 800 2000 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1970 0 0 {name=lw11a lab=o5}
C {lab_pin.sym} 800 2030 0 0 {name=lw11b lab=VSS}
T {CW11: estimated wire load on o5} 740 2070 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1970 0 0 {name=lw12a lab=o6}
C {lab_pin.sym} 1200 2030 0 0 {name=lw12b lab=VSS}
T {CW12: estimated wire load on o6} 1140 2070 0 0 0.2 0.2 {}
