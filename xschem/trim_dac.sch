v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: I(IOUT) = (52 + code) * ILSB, ILSB = IREF/72 = 0.139 uA; code 16 gives 68 ILSB = 9.44 uA.
IREF (10 uA from the bench) enters a wide-swing cascoded NMOS diode (MNR under MNRC, gate of MNR = IREF = NB line).
MNP/MNPC (2 units) feed the PMOS reference diode MPR (72 units) on gate line PG; MNL/MNLC and MNH/MNHC sink 2.5 uA
each from IBL and IBH (the comparators' bias diodes). Every NMOS leg sits under a cascode on line NCD, so the bottom
devices all see the same Vds (about 0.2 V) whatever VDD does: this NMOS has an Early voltage of only about 3 V at
l=2u, and an uncascoded leg draining into VDD - Vsg would move the whole DAC by about 8% from 1.08 to 1.32 V.
NCD: rhigh RD1 from VDD into diode MBD stacked on rhigh RD2 (about 1 uA; Vds of the bottom devices = I*RD2 +
Vgs(MBD) - Vgs(cascode)). No loop, so no start-up circuit is needed.
52 fixed units (MF, one device, m=52: a global gain error, which the trim removes) go straight to IOUT.
The 31 binary units (groups 1, 2, 4, 8, 16) are separate instances MBk_j (independent mismatch draws) whose group
drain Dk is steered by a PMOS pair: MSkO to IOUT (gate TkB, on when Tk = 1), MSkD to the dump VSS (gate Tk):
an off bit keeps its units biased. Complements TkB from the small inverters MIkN/MIkP.
The inverters pull TkB down to PGC, not to VSS: an on steering switch is then a cascode whose gate sits a fixed
voltage below VDD (PGC = VDD - I*RP - Vsg(MBP)), so every unit's drain sits at VDD - 0.25 V and the DAC current does
not follow VDD through the units' output resistance. MF has the same cascode (MFC).} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -250 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=T4}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=T3}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 -50 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 0 0 0 {name=p8 lab=T0}
C {opin.sym} -400 50 0 0 {name=p9 lab=IOUT}
C {iopin.sym} -400 100 0 0 {name=p10 lab=IBL}
C {iopin.sym} -400 150 0 0 {name=p11 lab=IBH}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNR l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ZR}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MNR: reference diode, 2 units w=2u l=2u (about 5 uA each at Vgs 0.40 V)} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MNRC l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=IREF}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=NCD}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=ZR}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=VSS}
T {MNRC: cascode of the diode (w=2u l=2u: l=1u let its drain pull its source too much); its drain is IREF} -60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNP l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ZP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {MNP: 2 units as MNR: 10 uA} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MNPC l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=NCD}
C {lab_pin.sym} 420 -270 0 0 {name=l15 lab=ZP}
C {lab_pin.sym} 420 -300 0 0 {name=l16 lab=VSS}
T {MNPC: cascode as MNRC, drain PG} 340 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNL l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ZL}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {MNL: a quarter of MNR (1u/2u, the same L): 2.5 uA, all the bias cmp_vl needs} 740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MNLC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l21 lab=IBL}
C {lab_pin.sym} 780 -300 0 0 {name=l22 lab=NCD}
C {lab_pin.sym} 820 -270 0 0 {name=l23 lab=ZL}
C {lab_pin.sym} 820 -300 0 0 {name=l24 lab=VSS}
T {MNLC: cascode of MNL, 1u/2u like MNL, drain IBL} 740 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNH l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=ZH}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VSS}
T {MNH: a quarter of MNR (1u/2u, the same L): 2.5 uA, all the bias cmp_vh needs} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MNHC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l29 lab=IBH}
C {lab_pin.sym} 1180 -300 0 0 {name=l30 lab=NCD}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 lab=ZH}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 lab=VSS}
T {MNHC: cascode of MNH, 1u/2u like MNH, drain IBH} 1140 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 -300 0 0 {name=RD1 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1600 -270 0 0 {name=l34 lab=NCD}
T {RD1: rhigh 0.5u/186u, about 550 kOhm: about 1 uA into the cascode bias} 1540 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MBD l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l35 lab=NCD}
C {lab_pin.sym} 1980 -300 0 0 {name=l36 lab=NCD}
C {lab_pin.sym} 2020 -270 0 0 {name=l37 lab=NDS}
C {lab_pin.sym} 2020 -300 0 0 {name=l38 lab=VSS}
T {MBD: bias diode, current density near the cascodes' (1 uA in w=0.5u)} 1940 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RD2 w=0.5u l=68u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l39 lab=NDS}
C {lab_pin.sym} 2000 30 0 0 {name=l40 lab=VSS}
T {RD2: rhigh, about 200 kOhm: 0.2 V, the bottom devices' Vds} 1940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1400 0 0 {name=MPR l=18u w=2u ng=1 m=72 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1370 0 0 {name=l41 lab=PG}
C {lab_pin.sym} -20 -1400 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 20 -1430 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 20 -1400 0 0 {name=l44 lab=VDD}
T {MPR: reference diode, 72 units (10 uA / 72 = ILSB)} -60 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1400 0 0 {name=MF l=18u w=2u ng=1 m=52 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1370 0 0 {name=l45 lab=DF}
C {lab_pin.sym} 380 -1400 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 420 -1430 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 420 -1400 0 0 {name=l48 lab=VDD}
T {MF: 52 fixed units in one device (global gain only)} 340 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=MFC l=0.13u w=0.5u ng=1 m=52 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l49 lab=DF}
C {lab_pin.sym} 380 -1000 0 0 {name=l50 lab=PGC}
C {lab_pin.sym} 420 -970 0 0 {name=l51 lab=IOUT}
C {lab_pin.sym} 420 -1000 0 0 {name=l52 lab=VDD}
T {MFC: cascode of MF on PGC, 52 x (w=0.5u l=0.13u): the steering switches' own unit, one per DAC unit} 340 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNQ l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l53 lab=ZQ}
C {lab_pin.sym} 2780 0 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 2820 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l56 lab=VSS}
T {MNQ: w=0.4u, a fifth of a unit: about 1 uA for the PMOS cascode bias} 2740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MNQC l=2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l57 lab=PGC}
C {lab_pin.sym} 2780 -300 0 0 {name=l58 lab=NCD}
C {lab_pin.sym} 2820 -270 0 0 {name=l59 lab=ZQ}
C {lab_pin.sym} 2820 -300 0 0 {name=l60 lab=VSS}
T {MNQC: its cascode} 2740 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -1400 0 0 {name=MBP l=0.13u w=0.5u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -780 -1430 0 0 {name=l61 lab=PSR}
C {lab_pin.sym} -820 -1400 0 0 {name=l62 lab=PGC}
C {lab_pin.sym} -780 -1370 0 0 {name=l63 lab=PGC}
C {lab_pin.sym} -780 -1400 0 0 {name=l64 lab=VDD}
T {MBP: PMOS cascode bias diode, 7 switch units at 1 uA: the switches' current density (0.14 uA per unit)} -860 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -800 -1800 0 0 {name=RP w=0.5u l=85u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -1830 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -800 -1770 0 0 {name=l66 lab=PSR}
T {RP: rhigh 0.5u/85u, about 250 kOhm: 0.25 V = the Vsd of every DAC unit (VDD-independent)} -860 -1910 0 0 0.2 0.2 {}
T {DAC unit PMOS w=2u l=18u (36 um^2): about 0.14 uA at Vsg 0.50 V (gm/Id about 10); sigma(Vt) 2.2 mV/6 = 0.37 mV -> 0.39%, width term 4 nm/2 um = 0.2%: unit sigma about 0.44% against 0.45% needed for the 15->16 carry.} 800 -1650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -1400 0 0 {name=MB0 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -1370 0 0 {name=l67 lab=D0}
C {lab_pin.sym} 780 -1400 0 0 {name=l68 lab=PG}
C {lab_pin.sym} 820 -1430 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 820 -1400 0 0 {name=l70 lab=VDD}
T {unit of bit 0} 740 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1000 0 0 {name=MS0O l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 0 {name=l71 lab=D0}
C {lab_pin.sym} 680 -1000 0 0 {name=l72 lab=T0B}
C {lab_pin.sym} 720 -970 0 0 {name=l73 lab=IOUT}
C {lab_pin.sym} 720 -1000 0 0 {name=l74 lab=VDD}
T {MS0O: 1 x (w=0.5u l=0.13u), one switch unit per DAC unit: the same Vsg in every group} 640 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -1000 0 0 {name=MS0D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -1030 0 0 {name=l75 lab=D0}
C {lab_pin.sym} 880 -1000 0 0 {name=l76 lab=T0}
C {lab_pin.sym} 920 -970 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 920 -1000 0 0 {name=l78 lab=VDD}
T {MS0D: dump switch, as MS0O} 840 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=l80 lab=T0}
C {lab_pin.sym} 720 -570 0 0 {name=l81 lab=T0B}
C {lab_pin.sym} 720 -600 0 0 {name=l82 lab=VDD}
T {MI0P/N: complement of T0, small static inverter} 640 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l83 lab=T0B}
C {lab_pin.sym} 880 -600 0 0 {name=l84 lab=T0}
C {lab_pin.sym} 920 -570 0 0 {name=l85 lab=PGC}
C {lab_pin.sym} 920 -600 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -1400 0 0 {name=MB1_0 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -1370 0 0 {name=l87 lab=D1}
C {lab_pin.sym} 980 -1400 0 0 {name=l88 lab=PG}
C {lab_pin.sym} 1020 -1430 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1020 -1400 0 0 {name=l90 lab=VDD}
T {unit of bit 1} 940 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1400 0 0 {name=MB1_1 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1370 0 0 {name=l91 lab=D1}
C {lab_pin.sym} 1180 -1400 0 0 {name=l92 lab=PG}
C {lab_pin.sym} 1220 -1430 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1220 -1400 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1000 0 0 {name=MS1O l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -1030 0 0 {name=l95 lab=D1}
C {lab_pin.sym} 1080 -1000 0 0 {name=l96 lab=T1B}
C {lab_pin.sym} 1120 -970 0 0 {name=l97 lab=IOUT}
C {lab_pin.sym} 1120 -1000 0 0 {name=l98 lab=VDD}
T {MS1O: 2 x (w=0.5u l=0.13u), one switch unit per DAC unit: the same Vsg in every group} 1040 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1000 0 0 {name=MS1D l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1030 0 0 {name=l99 lab=D1}
C {lab_pin.sym} 1280 -1000 0 0 {name=l100 lab=T1}
C {lab_pin.sym} 1320 -970 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1320 -1000 0 0 {name=l102 lab=VDD}
T {MS1D: dump switch, as MS1O} 1240 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1080 -600 0 0 {name=l104 lab=T1}
C {lab_pin.sym} 1120 -570 0 0 {name=l105 lab=T1B}
C {lab_pin.sym} 1120 -600 0 0 {name=l106 lab=VDD}
T {MI1P/N: complement of T1, small static inverter} 1040 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -600 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -630 0 0 {name=l107 lab=T1B}
C {lab_pin.sym} 1280 -600 0 0 {name=l108 lab=T1}
C {lab_pin.sym} 1320 -570 0 0 {name=l109 lab=PGC}
C {lab_pin.sym} 1320 -600 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1400 0 0 {name=MB2_0 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1370 0 0 {name=l111 lab=D2}
C {lab_pin.sym} 1380 -1400 0 0 {name=l112 lab=PG}
C {lab_pin.sym} 1420 -1430 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1420 -1400 0 0 {name=l114 lab=VDD}
T {unit of bit 2} 1340 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1400 0 0 {name=MB2_1 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1370 0 0 {name=l115 lab=D2}
C {lab_pin.sym} 1580 -1400 0 0 {name=l116 lab=PG}
C {lab_pin.sym} 1620 -1430 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1620 -1400 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1400 0 0 {name=MB2_2 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1370 0 0 {name=l119 lab=D2}
C {lab_pin.sym} 1780 -1400 0 0 {name=l120 lab=PG}
C {lab_pin.sym} 1820 -1430 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 1820 -1400 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1400 0 0 {name=MB2_3 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1370 0 0 {name=l123 lab=D2}
C {lab_pin.sym} 1980 -1400 0 0 {name=l124 lab=PG}
C {lab_pin.sym} 2020 -1430 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2020 -1400 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1000 0 0 {name=MS2O l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1030 0 0 {name=l127 lab=D2}
C {lab_pin.sym} 1880 -1000 0 0 {name=l128 lab=T2B}
C {lab_pin.sym} 1920 -970 0 0 {name=l129 lab=IOUT}
C {lab_pin.sym} 1920 -1000 0 0 {name=l130 lab=VDD}
T {MS2O: 4 x (w=0.5u l=0.13u), one switch unit per DAC unit: the same Vsg in every group} 1840 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -1000 0 0 {name=MS2D l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -1030 0 0 {name=l131 lab=D2}
C {lab_pin.sym} 2080 -1000 0 0 {name=l132 lab=T2}
C {lab_pin.sym} 2120 -970 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 2120 -1000 0 0 {name=l134 lab=VDD}
T {MS2D: dump switch, as MS2O} 2040 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -600 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 1880 -600 0 0 {name=l136 lab=T2}
C {lab_pin.sym} 1920 -570 0 0 {name=l137 lab=T2B}
C {lab_pin.sym} 1920 -600 0 0 {name=l138 lab=VDD}
T {MI2P/N: complement of T2, small static inverter} 1840 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l139 lab=T2B}
C {lab_pin.sym} 2080 -600 0 0 {name=l140 lab=T2}
C {lab_pin.sym} 2120 -570 0 0 {name=l141 lab=PGC}
C {lab_pin.sym} 2120 -600 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -1400 0 0 {name=MB3_0 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1370 0 0 {name=l143 lab=D3}
C {lab_pin.sym} 2180 -1400 0 0 {name=l144 lab=PG}
C {lab_pin.sym} 2220 -1430 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 2220 -1400 0 0 {name=l146 lab=VDD}
T {unit of bit 3} 2140 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1400 0 0 {name=MB3_1 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1370 0 0 {name=l147 lab=D3}
C {lab_pin.sym} 2380 -1400 0 0 {name=l148 lab=PG}
C {lab_pin.sym} 2420 -1430 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 2420 -1400 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -1400 0 0 {name=MB3_2 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1370 0 0 {name=l151 lab=D3}
C {lab_pin.sym} 2580 -1400 0 0 {name=l152 lab=PG}
C {lab_pin.sym} 2620 -1430 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2620 -1400 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1400 0 0 {name=MB3_3 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1370 0 0 {name=l155 lab=D3}
C {lab_pin.sym} 2780 -1400 0 0 {name=l156 lab=PG}
C {lab_pin.sym} 2820 -1430 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2820 -1400 0 0 {name=l158 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1400 0 0 {name=MB3_4 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1370 0 0 {name=l159 lab=D3}
C {lab_pin.sym} 2980 -1400 0 0 {name=l160 lab=PG}
C {lab_pin.sym} 3020 -1430 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 3020 -1400 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -1400 0 0 {name=MB3_5 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1370 0 0 {name=l163 lab=D3}
C {lab_pin.sym} 3180 -1400 0 0 {name=l164 lab=PG}
C {lab_pin.sym} 3220 -1430 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 3220 -1400 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -1400 0 0 {name=MB3_6 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1370 0 0 {name=l167 lab=D3}
C {lab_pin.sym} 3380 -1400 0 0 {name=l168 lab=PG}
C {lab_pin.sym} 3420 -1430 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 3420 -1400 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -1400 0 0 {name=MB3_7 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -1370 0 0 {name=l171 lab=D3}
C {lab_pin.sym} 3580 -1400 0 0 {name=l172 lab=PG}
C {lab_pin.sym} 3620 -1430 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 3620 -1400 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -1000 0 0 {name=MS3O l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -1030 0 0 {name=l175 lab=D3}
C {lab_pin.sym} 3480 -1000 0 0 {name=l176 lab=T3B}
C {lab_pin.sym} 3520 -970 0 0 {name=l177 lab=IOUT}
C {lab_pin.sym} 3520 -1000 0 0 {name=l178 lab=VDD}
T {MS3O: 8 x (w=0.5u l=0.13u), one switch unit per DAC unit: the same Vsg in every group} 3440 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -1000 0 0 {name=MS3D l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -1030 0 0 {name=l179 lab=D3}
C {lab_pin.sym} 3680 -1000 0 0 {name=l180 lab=T3}
C {lab_pin.sym} 3720 -970 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 3720 -1000 0 0 {name=l182 lab=VDD}
T {MS3D: dump switch, as MS3O} 3640 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -600 0 0 {name=MI3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -630 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 3480 -600 0 0 {name=l184 lab=T3}
C {lab_pin.sym} 3520 -570 0 0 {name=l185 lab=T3B}
C {lab_pin.sym} 3520 -600 0 0 {name=l186 lab=VDD}
T {MI3P/N: complement of T3, small static inverter} 3440 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -600 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -630 0 0 {name=l187 lab=T3B}
C {lab_pin.sym} 3680 -600 0 0 {name=l188 lab=T3}
C {lab_pin.sym} 3720 -570 0 0 {name=l189 lab=PGC}
C {lab_pin.sym} 3720 -600 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -1400 0 0 {name=MB4_0 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -1370 0 0 {name=l191 lab=D4}
C {lab_pin.sym} 3780 -1400 0 0 {name=l192 lab=PG}
C {lab_pin.sym} 3820 -1430 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 3820 -1400 0 0 {name=l194 lab=VDD}
T {unit of bit 4} 3740 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -1400 0 0 {name=MB4_1 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -1370 0 0 {name=l195 lab=D4}
C {lab_pin.sym} 3980 -1400 0 0 {name=l196 lab=PG}
C {lab_pin.sym} 4020 -1430 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 4020 -1400 0 0 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -1400 0 0 {name=MB4_2 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -1370 0 0 {name=l199 lab=D4}
C {lab_pin.sym} 4180 -1400 0 0 {name=l200 lab=PG}
C {lab_pin.sym} 4220 -1430 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 4220 -1400 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -1400 0 0 {name=MB4_3 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -1370 0 0 {name=l203 lab=D4}
C {lab_pin.sym} 4380 -1400 0 0 {name=l204 lab=PG}
C {lab_pin.sym} 4420 -1430 0 0 {name=l205 lab=VDD}
C {lab_pin.sym} 4420 -1400 0 0 {name=l206 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -1400 0 0 {name=MB4_4 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4620 -1370 0 0 {name=l207 lab=D4}
C {lab_pin.sym} 4580 -1400 0 0 {name=l208 lab=PG}
C {lab_pin.sym} 4620 -1430 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 4620 -1400 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -1400 0 0 {name=MB4_5 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 -1370 0 0 {name=l211 lab=D4}
C {lab_pin.sym} 4780 -1400 0 0 {name=l212 lab=PG}
C {lab_pin.sym} 4820 -1430 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 4820 -1400 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -1400 0 0 {name=MB4_6 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -1370 0 0 {name=l215 lab=D4}
C {lab_pin.sym} 4980 -1400 0 0 {name=l216 lab=PG}
C {lab_pin.sym} 5020 -1430 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 5020 -1400 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -1400 0 0 {name=MB4_7 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -1370 0 0 {name=l219 lab=D4}
C {lab_pin.sym} 5180 -1400 0 0 {name=l220 lab=PG}
C {lab_pin.sym} 5220 -1430 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 5220 -1400 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -1400 0 0 {name=MB4_8 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -1370 0 0 {name=l223 lab=D4}
C {lab_pin.sym} 5380 -1400 0 0 {name=l224 lab=PG}
C {lab_pin.sym} 5420 -1430 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 5420 -1400 0 0 {name=l226 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -1400 0 0 {name=MB4_9 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -1370 0 0 {name=l227 lab=D4}
C {lab_pin.sym} 5580 -1400 0 0 {name=l228 lab=PG}
C {lab_pin.sym} 5620 -1430 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 5620 -1400 0 0 {name=l230 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -1400 0 0 {name=MB4_10 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -1370 0 0 {name=l231 lab=D4}
C {lab_pin.sym} 5780 -1400 0 0 {name=l232 lab=PG}
C {lab_pin.sym} 5820 -1430 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 5820 -1400 0 0 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -1400 0 0 {name=MB4_11 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 -1370 0 0 {name=l235 lab=D4}
C {lab_pin.sym} 5980 -1400 0 0 {name=l236 lab=PG}
C {lab_pin.sym} 6020 -1430 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 6020 -1400 0 0 {name=l238 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -1400 0 0 {name=MB4_12 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6220 -1370 0 0 {name=l239 lab=D4}
C {lab_pin.sym} 6180 -1400 0 0 {name=l240 lab=PG}
C {lab_pin.sym} 6220 -1430 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 6220 -1400 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -1400 0 0 {name=MB4_13 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -1370 0 0 {name=l243 lab=D4}
C {lab_pin.sym} 6380 -1400 0 0 {name=l244 lab=PG}
C {lab_pin.sym} 6420 -1430 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 6420 -1400 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 -1400 0 0 {name=MB4_14 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6620 -1370 0 0 {name=l247 lab=D4}
C {lab_pin.sym} 6580 -1400 0 0 {name=l248 lab=PG}
C {lab_pin.sym} 6620 -1430 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 6620 -1400 0 0 {name=l250 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -1400 0 0 {name=MB4_15 l=18u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6820 -1370 0 0 {name=l251 lab=D4}
C {lab_pin.sym} 6780 -1400 0 0 {name=l252 lab=PG}
C {lab_pin.sym} 6820 -1430 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 6820 -1400 0 0 {name=l254 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -1000 0 0 {name=MS4O l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -1030 0 0 {name=l255 lab=D4}
C {lab_pin.sym} 6680 -1000 0 0 {name=l256 lab=T4B}
C {lab_pin.sym} 6720 -970 0 0 {name=l257 lab=IOUT}
C {lab_pin.sym} 6720 -1000 0 0 {name=l258 lab=VDD}
T {MS4O: 16 x (w=0.5u l=0.13u), one switch unit per DAC unit: the same Vsg in every group} 6640 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6900 -1000 0 0 {name=MS4D l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6920 -1030 0 0 {name=l259 lab=D4}
C {lab_pin.sym} 6880 -1000 0 0 {name=l260 lab=T4}
C {lab_pin.sym} 6920 -970 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 6920 -1000 0 0 {name=l262 lab=VDD}
T {MS4D: dump switch, as MS4O} 6840 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -600 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -630 0 0 {name=l263 lab=VDD}
C {lab_pin.sym} 6680 -600 0 0 {name=l264 lab=T4}
C {lab_pin.sym} 6720 -570 0 0 {name=l265 lab=T4B}
C {lab_pin.sym} 6720 -600 0 0 {name=l266 lab=VDD}
T {MI4P/N: complement of T4, small static inverter} 6640 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6900 -600 0 0 {name=MI4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -630 0 0 {name=l267 lab=T4B}
C {lab_pin.sym} 6880 -600 0 0 {name=l268 lab=T4}
C {lab_pin.sym} 6920 -570 0 0 {name=l269 lab=PGC}
C {lab_pin.sym} 6920 -600 0 0 {name=l270 lab=VSS}
T {Slew assist of the gate line PG (power-up only). At power-up PG rises with VDD through the units' gate
capacitance (about 24 pF) and the 10 uA reference leg alone would slew it down 0.5 V in about 1.2 us. A sensor of
9 units (MSS) compares PG with a sink of a quarter of their current at the target (MNS/MNS2/MNSC): while PG is too high the
sink wins, SN is low, EN is high and MAS connects a 10 uA mirror leg (MNA) to PG. The sensor turns on and EN falls
when PG is within about 45 mV of its target, and the reference leg finishes the approach, so the assist is off with a
factor-4 margin once the line has settled (the ramp bench prints EN, slew_assist_v). No feedback amplifier: the
sensor acts one way and only once, as PG falls through its threshold. Core power-up bench
(benches/blocks/core_powerup.sp): the charge current is within 0.05% after 2.9 / 2.4 / 3.3 us (typ / slow / fast) on
the extracted core, against 3.4 / 2.8 / 3.9 us with the first sizing (half-current sink, 15 uA leg), whose slow sense
node (wiring) let PG overshoot 30-50 mV; 3.5 / 3.1 / 3.7 us with no assist (schematic). The tail is the line's own
time constant, C/gm of the 72-unit diode (about 0.4 us), which no one-way assist shortens.} 7340 -1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 -1400 0 0 {name=MSS l=18u w=2u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7420 -1370 0 0 {name=l271 lab=SN}
C {lab_pin.sym} 7380 -1400 0 0 {name=l272 lab=PG}
C {lab_pin.sym} 7420 -1430 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 7420 -1400 0 0 {name=l274 lab=VDD}
T {MSS: sensor, 9 DAC units (2u/18u, the same device as the units, so it tracks them): 9 ILSB = 1.25 uA at the target} 7340 -1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -1000 0 0 {name=MNSC l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -1030 0 0 {name=l275 lab=SN}
C {lab_pin.sym} 7380 -1000 0 0 {name=l276 lab=NCD}
C {lab_pin.sym} 7420 -970 0 0 {name=l277 lab=ZS}
C {lab_pin.sym} 7420 -1000 0 0 {name=l278 lab=VSS}
T {MNSC: cascode of the sink (0.25u/2u like its units), on NCD like every NMOS leg} 7340 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -700 0 0 {name=MNS l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -730 0 0 {name=l299 lab=ZS}
C {lab_pin.sym} 7380 -700 0 0 {name=l300 lab=IREF}
C {lab_pin.sym} 7420 -670 0 0 {name=l301 lab=ZS2}
C {lab_pin.sym} 7420 -700 0 0 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 -450 0 0 {name=MNS2 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7420 -480 0 0 {name=l303 lab=ZS2}
C {lab_pin.sym} 7380 -450 0 0 {name=l304 lab=IREF}
C {lab_pin.sym} 7420 -420 0 0 {name=l305 lab=VSS}
C {lab_pin.sym} 7420 -450 0 0 {name=l306 lab=VSS}
T {MNS/MNS2: the sink, two 0.25u/2u units of the IREF mirror in series (L = 4u from the same 2u unit as MNR 4u/2u): 0.31 uA, a quarter of the sensor current at the target (threshold about n Vt ln 4 = 45 mV above it: the sensor node is slow, about 0.15 pF of wiring, and the assist must let go before PG gets there)} 7340 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 -1000 0 0 {name=MIAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7820 -970 0 0 {name=l283 lab=EN}
C {lab_pin.sym} 7780 -1000 0 0 {name=l284 lab=SN}
C {lab_pin.sym} 7820 -1030 0 0 {name=l285 lab=VDD}
C {lab_pin.sym} 7820 -1000 0 0 {name=l286 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7800 -700 0 0 {name=MIAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7820 -730 0 0 {name=l287 lab=EN}
C {lab_pin.sym} 7780 -700 0 0 {name=l288 lab=SN}
C {lab_pin.sym} 7820 -670 0 0 {name=l289 lab=VSS}
C {lab_pin.sym} 7820 -700 0 0 {name=l290 lab=VSS}
T {MIAP/MIAN: inverter SN -> EN, minimum size (it drives one small gate)} 7740 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -1000 0 0 {name=MAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 -1030 0 0 {name=l291 lab=PG}
C {lab_pin.sym} 8180 -1000 0 0 {name=l292 lab=EN}
C {lab_pin.sym} 8220 -970 0 0 {name=l293 lab=ZA}
C {lab_pin.sym} 8220 -1000 0 0 {name=l294 lab=VSS}
T {MAS: switch of the assist leg onto PG, on while EN is high} 8140 -1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 -700 0 0 {name=MNA l=2u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8220 -730 0 0 {name=l295 lab=ZA}
C {lab_pin.sym} 8180 -700 0 0 {name=l296 lab=IREF}
C {lab_pin.sym} 8220 -670 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 8220 -700 0 0 {name=l298 lab=VSS}
T {MNA: assist leg, 2 units as MNR (2u/2u): 10 uA, with the reference leg slews PG 0.4 V in about 0.5 us; not cascoded (a switch drives it, no accuracy is asked); more overshoots PG below its target while the slow sensor node turns} 8140 -810 0 0 0.2 0.2 {}
