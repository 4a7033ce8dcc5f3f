rowramp ramp_core: trim DAC transfer, charge current at every code (DC, charging phase)
* RAMP is held at mid-ramp (0.55 V) by a bench source whose current is the charge current. PH = 0, PHB = vdd.
* IREF comes from the bench reference current, sourced into the pin with a 100 MOhm output resistance (as in ramp.sp).
* IBL and IBH are loaded by a PMOS diode from VDD each, as the comparators' bias diodes load them.
* The bits follow the parameter code through 1 kOhm each. Writes "<code> <charge current in A>" to dac.dat for
* codes 0..31; benches/measure.py reads it and prints the step, the 15->16 carry DNL and the code-16 current.
.param code=16
vdd VDD 0 {vdd}
iiref 0 IREF {iref}
riref IREF 0 100meg
vramp RAMP 0 0.55
vph PH 0 0
vphb PHB 0 {vdd}
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt0 t0s T0 1k
rt1 t1s T1 1k
rt2 t2s T2 1k
rt3 t3s T3 1k
rt4 t4s T4 1k
* the comparators' bias diodes
xbl IBL IBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
xbh IBH IBH VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
xcore VDD 0 IREF T4 T3 T2 T1 T0 PH PHB RAMP IBL IBH ramp_core
.control
shell rm -f dac.dat
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $c
  reset
  op
  let ich = i(vramp)
  echo $c $&ich >> dac.dat
end
.endc
.end
