v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp_vh: SET high while RAMP > VH (0.70 V). NMOS input pair (0.70 V inputs; a PMOS pair has no headroom at 1.08 V).
Chain: two resistor-loaded NMOS preamps (rppd, then rhigh), an NMOS pair with a PMOS mirror load, a class-A PMOS
inverter with an NMOS current-source load, two inverters. MB (2.5 uA at IB) feeds MPB (its copy, 2.5 uA) into the NMOS
diode MNB (5 unit fingers 1u/1u); every NMOS tail and MN7 are whole fingers of that unit (24/8/8/8), so their ratios
hold at every corner. The bias chain MB-MPB-MNB stays: the core's IBH sinks current, and NMOS tails need an NMOS
diode fed from VDD; MPB is already one MB finger, so nothing pays to simplify there.
Delay-compensating threshold: the RAMP-side input device M1 has 17 fingers against M2's 16 (the same finger, a
matched, deliberate imbalance): SET trips with RAMP about 1-3 mV below the VH tap (offset bench, slow to fast), which
takes back part of slope x delay from the overshoot. Rest state (RAMP below VH): o3 high, MP7 off, o4 low: the class-A stage draws no current at rest.
Balance: MP7 = 2 x MP5 (same finger, same L) and MN7 = MT3 (= 2 x the balanced half-current), so the class-A
stage trips where the mirror stage is balanced, at every corner.
Pair bodies at VSS (plain substrate NMOS; also halves the kickback onto the VH tap).
CW1..CW12: estimated wire load, 2 fF on every internal net.
About 28 uA at rest at typ including IB's 2.5 uA (cmp_vh_delay, idd_ua; the plan had 18 uA): stage 1 got 6 uA more for speed at a higher, steadier gain.
Simulated on the schematic (benches/blocks/cmp_vh_delay.sp, cmp_vh_offset.sp): figures in doc/design-notes.md, 6.} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -200 0 0 {name=p3 lab=RAMP}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=VH}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=IB}
C {opin.sym} -400 -50 0 0 {name=p6 lab=SET}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {MB: diode at IB, carries the 2.5 uA the core sinks; 5u/1u, 0.5 uA/um as every mirror fed from it} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPB l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {MPB: one finger of MB (5u/1u): about 2.6 uA into MNB} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNB l=1u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
T {MNB: NMOS bias diode, 5 unit fingers of 1u/1u (about 0.5 uA each); unit chosen small to keep drain caps low, Vds-Vdsat of the tails >= 0.24 V at slow} 740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MT1 l=1u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {MT1: stage-1 tail, 24 units (about 12 uA): with the pair twice as large, 6 uA a side keeps it near weak inversion (high gm/Id) and halves o1's RC against 6 uA} 1140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=1.5u w=25.5u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=o1m}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=s1}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=RAMP}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {M1: input pair (RAMP), 17 fingers of 1.5u/1.5u against M2's 16: the deliberate imbalance (about -2 mV typ, -3 mV fast, -1 mV slow; 33/32 left the overshoot at 8.4 mV under mismatch); W*L 37 um2, twice the earlier 12u/1.5u for offset (the pair was the largest term); its tap kick stays about 0.6 mV on the delay bench; body VSS} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=1.5u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=o1p}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=s1}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=VH}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {M2: input pair (VH tap), 16 fingers of M1's 1.5u/1.5u, separate instance} 1940 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R1A w=0.5u l=64u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2400 30 0 0 {name=l26 lab=o1m}
T {R1A: stage-1 load rppd 0.5u/64u (128 sq, about 33 kOhm): rppd's low TC holds the gain at fast, where the earlier rhigh load fell to 2.2 and let stages 2-3 add to the offset (with the larger pair, offset sigma at fast 2.6 -> 1.3 mV, cmp_vh_offset, 10 samples); o1 about 0.2 V below VDD keeps M3/M4 saturated} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R1B w=0.5u l=64u model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 2800 30 0 0 {name=l28 lab=o1p}
T {R1B: stage-1 load, the same as R1A. Both preamps' loads sit in an n-well tied to VDD (body VDD): this keeps the
resistor-to-body voltage inside the range of the kit's resistor model (r3_cmc warns above vmax when the
body is VSS) and shields the loads from substrate noise; with the ramp bench's integration settings it
stopped the transient runs' timestep failures (doc/design-notes.md, 4)} 2740 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MT2 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 20 530 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=VSS}
T {MT2: stage-2 tail, 8 units (about 4 uA)} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l33 lab=o2m}
C {lab_pin.sym} 420 530 0 0 {name=l34 lab=s2}
C {lab_pin.sym} 380 500 0 0 {name=l35 lab=o1m}
C {lab_pin.sym} 420 500 0 0 {name=l36 lab=VSS}
T {M3: stage-2 pair 2u/1u: its offset is divided by stage 1 gain; 4u/1u did not lower the total (stage 1 dominates) and loads o1} 340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l37 lab=o2p}
C {lab_pin.sym} 820 530 0 0 {name=l38 lab=s2}
C {lab_pin.sym} 780 500 0 0 {name=l39 lab=o1p}
C {lab_pin.sym} 820 500 0 0 {name=l40 lab=VSS}
T {M4: stage-2 pair, the same as M3} 740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 500 0 0 {name=R2A w=0.5u l=25u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 470 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1200 530 0 0 {name=l42 lab=o2m}
T {R2A: stage-2 load rhigh 0.5u/25u (about 85 kOhm typ), gain 3 typ; o2 low enough that M5/M6 stay saturated at balance at slow and fast (15u left them in triode)} 1140 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 500 0 0 {name=R2B w=0.5u l=25u model=rhigh body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1600 530 0 0 {name=l44 lab=o2p}
T {R2B: stage-2 load, the same as R2A} 1540 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MT3 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l45 lab=s3}
C {lab_pin.sym} 2020 530 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1980 500 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 2020 500 0 0 {name=l48 lab=VSS}
T {MT3: mirror-stage tail, 8 units (about 4 uA)} 1940 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l49 lab=d5}
C {lab_pin.sym} 2420 530 0 0 {name=l50 lab=s3}
C {lab_pin.sym} 2380 500 0 0 {name=l51 lab=o2p}
C {lab_pin.sym} 2420 500 0 0 {name=l52 lab=VSS}
T {M5: mirror-stage pair 1u/0.5u: small gates on stage 2} 2340 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l53 lab=o3}
C {lab_pin.sym} 2820 530 0 0 {name=l54 lab=s3}
C {lab_pin.sym} 2780 500 0 0 {name=l55 lab=o2m}
C {lab_pin.sym} 2820 500 0 0 {name=l56 lab=VSS}
T {M6: mirror-stage pair, the same as M5; drain o3 drives the class-A gate} 2740 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l57 lab=d5}
C {lab_pin.sym} 20 970 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l59 lab=d5}
C {lab_pin.sym} 20 1000 0 0 {name=l60 lab=VDD}
T {MP5: PMOS mirror diode 1u/0.13u: short L keeps d5 and o3 fast (0.3u cost about 2 ns); 1u wide keeps Vsg low so M5/M6 stay saturated} -60 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l61 lab=o3}
C {lab_pin.sym} 420 970 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l63 lab=d5}
C {lab_pin.sym} 420 1000 0 0 {name=l64 lab=VDD}
T {MP6: PMOS mirror output, the same as MP5; o3 high at rest} 340 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MP7 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l65 lab=o4}
C {lab_pin.sym} 820 970 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l67 lab=o3}
C {lab_pin.sym} 820 1000 0 0 {name=l68 lab=VDD}
T {MP7: class-A PMOS, 2 fingers of MP5 (2u/0.13u ng=2): at balance it carries 2 x I(MP5) = I(MT3)} 740 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN7 l=1u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l69 lab=o4}
C {lab_pin.sym} 1220 1030 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 1220 1000 0 0 {name=l72 lab=VSS}
T {MN7: class-A load, 8 units like MT3: equal to MP7 current exactly at the mirror stage balance} 1140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l73 lab=o5}
C {lab_pin.sym} 1620 1030 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1580 1000 0 0 {name=l75 lab=o4}
C {lab_pin.sym} 1620 1000 0 0 {name=l76 lab=VSS}
T {MN8: inverter 1 (0.5u/1u)} 1540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 0 {name=l77 lab=o5}
C {lab_pin.sym} 2020 970 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l79 lab=o4}
C {lab_pin.sym} 2020 1000 0 0 {name=l80 lab=VDD}
T {MP8: inverter 1 pull-up} 1940 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l81 lab=SET}
C {lab_pin.sym} 2420 1030 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 2380 1000 0 0 {name=l83 lab=o5}
C {lab_pin.sym} 2420 1000 0 0 {name=l84 lab=VSS}
T {MN9: output inverter (1u/2u), drives the latch's NOR input} 2340 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1030 0 0 {name=l85 lab=SET}
C {lab_pin.sym} 2820 970 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 2780 1000 0 0 {name=l87 lab=o5}
C {lab_pin.sym} 2820 1000 0 0 {name=l88 lab=VDD}
T {MP9: output inverter pull-up} 2740 1070 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 0 1530 0 0 {name=l90 lab=VSS}
T {CW1: estimated wire load} -60 1570 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1470 0 0 {name=l91 lab=s1}
C {lab_pin.sym} 400 1530 0 0 {name=l92 lab=VSS}
T {CW2: estimated wire load} 340 1570 0 0 0.2 0.2 {}
C {capa.sym} 800 1500 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1470 0 0 {name=l93 lab=o1m}
C {lab_pin.sym} 800 1530 0 0 {name=l94 lab=VSS}
T {CW3: estimated wire load} 740 1570 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1470 0 0 {name=l95 lab=o1p}
C {lab_pin.sym} 1200 1530 0 0 {name=l96 lab=VSS}
T {CW4: estimated wire load} 1140 1570 0 0 0.2 0.2 {}
C {capa.sym} 1600 1500 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1470 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 1600 1530 0 0 {name=l98 lab=VSS}
T {CW5: estimated wire load} 1540 1570 0 0 0.2 0.2 {}
C {capa.sym} 2000 1500 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1470 0 0 {name=l99 lab=o2m}
C {lab_pin.sym} 2000 1530 0 0 {name=l100 lab=VSS}
T {CW6: estimated wire load} 1940 1570 0 0 0.2 0.2 {}
C {capa.sym} 2400 1500 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 1470 0 0 {name=l101 lab=o2p}
C {lab_pin.sym} 2400 1530 0 0 {name=l102 lab=VSS}
T {CW7: estimated wire load} 2340 1570 0 0 0.2 0.2 {}
C {capa.sym} 2800 1500 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 1470 0 0 {name=l103 lab=s3}
C {lab_pin.sym} 2800 1530 0 0 {name=l104 lab=VSS}
T {CW8: estimated wire load} 2740 1570 0 0 0.2 0.2 {}
C {capa.sym} 0 2000 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1970 0 0 {name=l105 lab=d5}
C {lab_pin.sym} 0 2030 0 0 {name=l106 lab=VSS}
T {CW9: estimated wire load} -60 2070 0 0 0.2 0.2 {}
C {capa.sym} 400 2000 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1970 0 0 {name=l107 lab=o3}
C {lab_pin.sym} 400 2030 0 0 {name=l108 lab=VSS}
T {CW10: estimated wire load} 340 2070 0 0 0.2 0.2 {}
C {capa.sym} 800 2000 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1970 0 0 {name=l109 lab=o4}
C {lab_pin.sym} 800 2030 0 0 {name=l110 lab=VSS}
T {CW11: estimated wire load} 740 2070 0 0 0.2 0.2 {}
C {capa.sym} 1200 2000 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1970 0 0 {name=l111 lab=o5}
C {lab_pin.sym} 1200 2030 0 0 {name=l112 lab=VSS}
T {CW12: estimated wire load} 1140 2070 0 0 0.2 0.2 {}
