v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp_core: trim_dac + ramp_mirror + the ramp capacitor (4 x cap_cmim 22.4 um square = 3.0 pF, top plate RAMP).} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -250 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 -200 0 0 {name=p4 lab=T4}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=T3}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 -50 0 0 {name=p7 lab=T1}
C {ipin.sym} -400 0 0 0 {name=p8 lab=T0}
C {ipin.sym} -400 50 0 0 {name=p9 lab=PH}
C {ipin.sym} -400 100 0 0 {name=p10 lab=PHB}
C {iopin.sym} -400 150 0 0 {name=p11 lab=RAMP}
C {iopin.sym} -400 200 0 0 {name=p12 lab=IBL}
C {iopin.sym} -400 250 0 0 {name=p13 lab=IBH}
C {trim_dac.sym} 0 0 0 0 {name=XDAC}
C {lab_pin.sym} -100 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 -80 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -100 -60 0 0 {name=l3 lab=IREF}
C {lab_pin.sym} -100 -40 0 0 {name=l4 lab=T4}
C {lab_pin.sym} -100 -20 0 0 {name=l5 lab=T3}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=T2}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=T1}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=T0}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=IOUT}
C {lab_pin.sym} -100 80 0 0 {name=l10 lab=IBL}
C {lab_pin.sym} -100 100 0 0 {name=l11 lab=IBH}
C {ramp_mirror.sym} 600 0 0 0 {name=XMIR}
C {lab_pin.sym} 500 -100 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 500 -80 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 500 -60 0 0 {name=l14 lab=IOUT}
C {lab_pin.sym} 500 -40 0 0 {name=l15 lab=PH}
C {lab_pin.sym} 500 -20 0 0 {name=l16 lab=PHB}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=RAMP}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CR1 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l18 lab=RAMP}
C {lab_pin.sym} 1000 30 0 0 {name=l19 lab=VSS}
T {CR1..CR4: 4 x 0.75 pF = 3.0 pF: with ~0.3 pF of parasitics and Ichg 2.36 uA gives 0.7 V/us, 2.00 MHz; four equal units for the common-centroid core} 940 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CR2 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 lab=RAMP}
C {lab_pin.sym} 1200 30 0 0 {name=l21 lab=VSS}
T {CR2: 0.75 pF} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CR3 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l22 lab=RAMP}
C {lab_pin.sym} 1400 30 0 0 {name=l23 lab=VSS}
T {CR3: 0.75 pF} 1340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=CR4 model=cap_cmim w=22.4e-6 l=22.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l24 lab=RAMP}
C {lab_pin.sym} 1600 30 0 0 {name=l25 lab=VSS}
T {CR4: 0.75 pF} 1540 -110 0 0 0.2 0.2 {}
