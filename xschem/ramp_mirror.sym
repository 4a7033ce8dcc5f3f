v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 20 80 20 {}
L 4 -80 -120 -80 20 {}
L 4 80 -120 80 20 {}
T {@symname} 0 -145 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 30 0 0 0.2 0.2 {hcenter=true}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDD dir=inout}
T {VDD} -75 -105 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
T {VSS} -75 -85 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IIN dir=inout}
T {IIN} -75 -65 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PH dir=in}
T {PH} -75 -45 0 0 0.15 0.15 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHB dir=in}
T {PHB} -75 -25 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RAMP dir=inout}
T {RAMP} -75 -5 0 0 0.15 0.15 {}
