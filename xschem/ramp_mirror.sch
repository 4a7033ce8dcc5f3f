v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_mirror: IIN = I(c) (9.44 uA at code 16) enters the wide-swing cascoded NMOS diode N0 (4 units) under N0C.
N1 (1 unit) + N1C mirror Ichg = I(c)/4 = 2.36 uA into the PMOS diode P1; P2 (same as P1) sources Ichg.
N2 (9 units) + N2C sink Idchg = 9 Ichg = 21.2 uA. All NMOS bottom devices see the same Vds (set by line NCAS),
so the 1:4:36 ratios hold whatever RAMP or VDD does (NMOS Early voltage here only 4-7 V).
Steering (the paper's N4/P4): SWC (PMOS, gate PH) puts Ichg on RAMP while charging, SWCK (gate PHB) diverts it
to the NMOS diode KC while discharging; SWD (NMOS, gate PH) pulls Idchg from RAMP while discharging, SWDK (gate PHB)
diverts it to the PMOS diode KD while charging. KC and KD keep P2 and N2C conducting in the other phase, so
neither turns off; their levels swing with the steering (MKC, MKD below), not held at mid-ramp. No reset switch.} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -250 0 0 {name=p3 lab=IIN}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=PH}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=PHB}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=RAMP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N0 l=4u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=Z0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IIN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {N0: 4 units w=2u l=4u; unit shared by N0, N1, N2 (ratio error only moves the discharge share)} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=N0C l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=IIN}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=NCAS}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=Z0}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {N0C: cascode, 4 units w=2u l=2u} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=N1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=Z1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IIN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {N1: 1 unit: Ichg = I(c)/4} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=N1C l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=NCAS}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=Z1}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VSS}
T {N1C: cascode, 1 unit} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=N2 l=4u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=Z2}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IIN}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {N2: 9 units: Idchg = 9 Ichg} 740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=N2C l=2u w=2u ng=1 m=9 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l21 lab=ND}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=NCAS}
C {lab_pin.sym} 820 -270 0 0 {name=l23 lab=Z2}
C {lab_pin.sym} 820 -300 0 0 {name=l24 lab=VSS}
T {N2C: cascode, 9 units} 740 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -700 0 0 {name=P1 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 380 -700 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 420 -730 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 420 -700 0 0 {name=l28 lab=VDD}
T {P1: diode, w=8u l=10u: long L (Early voltage about 65 V)} 340 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=P2 l=10u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -670 0 0 {name=l29 lab=PC}
C {lab_pin.sym} 780 -700 0 0 {name=l30 lab=PB}
C {lab_pin.sym} 820 -730 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 -700 0 0 {name=l32 lab=VDD}
T {P2: charge source as P1; 0.31 V across it at the ramp's top, 69 mV above Vdsat (slow, code 29)} 740 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=SWC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 0 {name=l33 lab=PC}
C {lab_pin.sym} 1180 -700 0 0 {name=l34 lab=PH}
C {lab_pin.sym} 1220 -670 0 0 {name=l35 lab=RAMP}
C {lab_pin.sym} 1220 -700 0 0 {name=l36 lab=VDD}
T {SWC: Ichg to RAMP while charging (PH low); short and narrow for little charge injection; saturated while RAMP is low (its gate drive holds PC near 0.77 V): drops 0.40 V at the ramp's bottom, 0.14 V at its middle, 0.05 V at its top (slow, code 29)} 1140 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -700 0 0 {name=SWCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 0 {name=l37 lab=PC}
C {lab_pin.sym} 1580 -700 0 0 {name=l38 lab=PHB}
C {lab_pin.sym} 1620 -670 0 0 {name=l39 lab=KC}
C {lab_pin.sym} 1620 -700 0 0 {name=l40 lab=VDD}
T {SWCK: Ichg to KC while discharging; as SWC} 1540 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MKC l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l41 lab=KC}
C {lab_pin.sym} 1580 -300 0 0 {name=l42 lab=KC}
C {lab_pin.sym} 1620 -270 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l44 lab=VSS}
T {MKC: keep-alive diode, w=1u l=10u: V(KC) 0.14-0.64 V (slow), -0.06-0.63 V (fast) while it takes Ichg} 1540 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=SWD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l45 lab=RAMP}
C {lab_pin.sym} 1180 -300 0 0 {name=l46 lab=PH}
C {lab_pin.sym} 1220 -270 0 0 {name=l47 lab=ND}
C {lab_pin.sym} 1220 -300 0 0 {name=l48 lab=VSS}
T {SWD: Idchg from RAMP while discharging (PH high); w=2u: saturated while RAMP is high: drops 0.36 V at the ramp's top, 0.20 V at its middle, 0.07 V at its bottom (slow, code 29); at most 0.04 V at fast} 1140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=SWDK l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l49 lab=KD}
C {lab_pin.sym} 1980 -300 0 0 {name=l50 lab=PHB}
C {lab_pin.sym} 2020 -270 0 0 {name=l51 lab=ND}
C {lab_pin.sym} 2020 -300 0 0 {name=l52 lab=VSS}
T {SWDK: Idchg from KD while charging; as SWD} 1940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=MKD l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -670 0 0 {name=l53 lab=KD}
C {lab_pin.sym} 1980 -700 0 0 {name=l54 lab=KD}
C {lab_pin.sym} 2020 -730 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 -700 0 0 {name=l56 lab=VDD}
T {MKD: keep-alive diode, w=10u l=1u: V(KD) 0.43-0.88 V (slow), 0.68-1.19 V (fast) while it gives Idchg} 1940 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 -700 0 0 {name=RB1 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -730 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2400 -670 0 0 {name=l58 lab=NCAS}
T {RB1: rhigh, about 550 kOhm: about 1 uA into the cascode bias} 2340 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -300 0 0 {name=MBC l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l59 lab=NCAS}
C {lab_pin.sym} 2380 -300 0 0 {name=l60 lab=NCAS}
C {lab_pin.sym} 2420 -270 0 0 {name=l61 lab=NBS}
C {lab_pin.sym} 2420 -300 0 0 {name=l62 lab=VSS}
T {MBC: bias diode, current density near the cascodes'} 2340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 100 0 0 {name=RB2 w=0.5u l=68u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 0 {name=l63 lab=NBS}
C {lab_pin.sym} 2400 130 0 0 {name=l64 lab=VSS}
T {RB2: rhigh, about 200 kOhm: sets the bottom devices' Vds near 0.2 V} 2340 -10 0 0 0.2 0.2 {}
