v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_latch: SR latch of a NOR3 and a NOR2 (Q high = discharging), set by cmp_vh, reset by cmp_vl.
Power-up in the charging state (no DCHG pulse before the first ramp): an arming latch (A, AB; below) starts unarmed
and holds Q low until the first real reset; QB's series pull-up MP2A/MP2B is 3u against Q's 2u, so QB rises first
with the supply; cmp_vl then holds RST high while RAMP < VL, and RST wins on Q whatever SET does, so DCHG (= Q)
stays low until the ramp has risen through VL and cmp_vh sets the latch at VH. Rows no_dchg_before_first_ramp*.
PH (= Q) and PHB (= not Q) drive the steering switches from their own inverters; DCHG (= Q) has its own
two-stage buffer for 0.5 pF, so the converter's clock load stays out of the VL comparator's tenfold path (DR9).
All devices l=0.13u (minimum: speed). NOR2: series PMOS 2u (4x the NMOS 0.5u, so the series pair pulls up about
as fast as one NMOS pulls down).} 0 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=SET}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=RST}
C {opin.sym} -300 -100 0 0 {name=p5 lab=PH}
C {opin.sym} -300 -50 0 0 {name=p6 lab=PHB}
C {opin.sym} -300 0 0 0 {name=p7 lab=DCHG}
T {NOR3 Q = not(RST or AB or QB): AB (not armed) holds Q low like RST} 0 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -70 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 120 -130 0 0 {name=l7 lab=n1c}
C {lab_pin.sym} 120 -100 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MN1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=VSS}
T {NOR2 QB = not(SET or Q); pull-up 3u (power-up skew, see above; it also speeds QB up in td(VL))} 300 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2A l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -70 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=SET}
C {lab_pin.sym} 320 -130 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP2B l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 420 -130 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 420 -100 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=SET}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 420 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l32 lab=VSS}
T {PH = not QB: own inverter for the steering gates (two switches, a few fF); n 1u / p 2u} 600 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l33 lab=PH}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=QB}
C {lab_pin.sym} 620 -130 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=PH}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=VSS}
T {PHB = not Q: own inverter, n 1u / p 2u} 800 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 0 {name=l41 lab=PHB}
C {lab_pin.sym} 780 -100 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 820 -130 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 -100 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l45 lab=PHB}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 820 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l48 lab=VSS}
T {DCHG buffer, first stage: small (n 0.5u / p 1u) so Q sees little load} 1000 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 0 {name=l49 lab=dn}
C {lab_pin.sym} 980 -100 0 0 {name=l50 lab=Q}
C {lab_pin.sym} 1020 -130 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1020 -100 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l53 lab=dn}
C {lab_pin.sym} 980 0 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1020 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l56 lab=VSS}
T {DCHG buffer, output stage: n 3u / p 6u (fan-out 6) drives 0.5 pF in about 1 ns} 1200 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l57 lab=DCHG}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 lab=dn}
C {lab_pin.sym} 1220 -130 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 -100 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 lab=DCHG}
C {lab_pin.sym} 1180 0 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1220 30 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l64 lab=VSS}
T {estimated wire loads: latch nodes 2 fF, steering lines to the core 10 fF} 1400 -160 0 0 0.25 0.25 {}
C {capa.sym} 1400 0 0 0 {name=CWQ value=2f m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 1400 30 0 0 {name=l66 lab=VSS}
C {capa.sym} 1500 0 0 0 {name=CWQB value=2f m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l67 lab=QB}
C {lab_pin.sym} 1500 30 0 0 {name=l68 lab=VSS}
C {capa.sym} 1600 0 0 0 {name=CWPH value=10f m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l69 lab=PH}
C {lab_pin.sym} 1600 30 0 0 {name=l70 lab=VSS}
C {capa.sym} 1700 0 0 0 {name=CWPHB value=10f m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l71 lab=PHB}
C {lab_pin.sym} 1700 30 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP1C l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -220 0 0 {name=l73 lab=n1c}
C {lab_pin.sym} -20 -250 0 0 {name=l74 lab=AB}
C {lab_pin.sym} 20 -280 0 0 {name=l75 lab=n1}
C {lab_pin.sym} 20 -250 0 0 {name=l76 lab=VDD}
T {MP1C: third series PMOS of the NOR3 (2u like MP1A/B); Q rising is not in the steering path (PH follows QB)} -60 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 180 0 0 0 {name=l78 lab=AB}
C {lab_pin.sym} 220 30 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l80 lab=VSS}
T {MN1C: AB pulls Q low (0.5u, as MN1A)} 140 60 0 0 0.25 0.25 {}
T {Arming latch (power-up only). Before the first valid reset the comparators are not yet biased and cmp_vh's SET
can pulse at a supply of about 0.7 V while RST is still low (seen under mismatch, 4 of 60 runs, at 0.13 us).
A and AB are a pair of cross-coupled inverters with no input but MSA: MCA (gate cap to VSS) on A, MCAB (to VDD) on AB
and the strong MPA1 against the weak MPA2 make the pair start with A = 0, AB = 1 (not armed); AB then holds Q low
through the NOR3 whatever SET does. The first real reset (RST high, cmp_vl working, RAMP < VL) turns MSA on and arms
it (A = 1, AB = 0) until the supply goes away; from then on the latch is the plain SR latch.} -60 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l81 lab=AB}
C {lab_pin.sym} -20 400 0 0 {name=l82 lab=A}
C {lab_pin.sym} 20 370 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l85 lab=AB}
C {lab_pin.sym} -20 650 0 0 {name=l86 lab=A}
C {lab_pin.sym} 20 680 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 650 0 0 {name=l88 lab=VSS}
T {MPA1/MNA1: A -> AB; the strong pull-up (1u) makes AB rise with the supply} -60 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=l89 lab=A}
C {lab_pin.sym} 280 400 0 0 {name=l90 lab=AB}
C {lab_pin.sym} 320 370 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l93 lab=A}
C {lab_pin.sym} 280 650 0 0 {name=l94 lab=AB}
C {lab_pin.sym} 320 680 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 320 650 0 0 {name=l96 lab=VSS}
T {MPA2/MNA2: AB -> A; weak pull-up (0.3u) so A stays low at power-up} 240 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 620 0 0 {name=l97 lab=AB}
C {lab_pin.sym} 580 650 0 0 {name=l98 lab=RST}
C {lab_pin.sym} 620 680 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 650 0 0 {name=l100 lab=VSS}
T {MSA: RST arms the pair; 1u NMOS overpowers MPA1 (1u PMOS); a few-hundred-mV RST of a half-powered comparator leaves it off} 540 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=MCA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 620 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 880 650 0 0 {name=l102 lab=A}
C {lab_pin.sym} 920 680 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 920 650 0 0 {name=l104 lab=VSS}
T {MCA: NMOS gate capacitor (about 10 fF) holding A at VSS as the supply rises} 840 720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MCAB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l106 lab=AB}
C {lab_pin.sym} 1220 370 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=VDD}
T {MCAB: PMOS gate capacitor (about 10 fF) lifting AB with the supply} 1140 470 0 0 0.25 0.25 {}
C {capa.sym} 1500 650 0 0 {name=CWA value=2f m=1}
C {lab_pin.sym} 1500 620 0 0 {name=l109 lab=A}
C {lab_pin.sym} 1500 680 0 0 {name=l110 lab=VSS}
C {capa.sym} 1600 650 0 0 {name=CWAB value=2f m=1}
C {lab_pin.sym} 1600 620 0 0 {name=l111 lab=AB}
C {lab_pin.sym} 1600 680 0 0 {name=l112 lab=VSS}
