rowramp ramp_core: trim DAC transfer, charge current at every code (DC, charging phase)
* RAMP is held at mid-ramp (0.55 V) by a bench source whose current is the charge current. PH = 0, PHB = vdd.
* IREF comes from the bench reference current, sourced into the pin with a 100 MOhm output resistance (as in ramp.sp).
* IBL and IBH are loaded by a PMOS diode from VDD each, as the comparators' bias diodes load them.
* The bits follow the code source vcode through 1 kOhm each (bit k = floor(c/2^k) - 2*floor(c/2^(k+1)), with a
* quarter code of guard). One DC sweep of vcode over 0..31: each point starts from the one before (a separate
* operating point a code gmin-stepped, design note 23). Writes "<code> <charge current in A>" to dac.dat for codes
* 0..31; benches/measure.py reads it and prints the step, the 15->16 carry DNL and the code-16 current.
vdd VDD 0 {vdd}
iiref 0 IREF {iref}
riref IREF 0 100meg
vramp RAMP 0 0.55
vph PH 0 0
vphb PHB 0 {vdd}
vcode vcode 0 0
bt0 t0s 0 v = {vdd}*(floor((v(vcode)+0.25)/1) - 2*floor((v(vcode)+0.25)/2))
bt1 t1s 0 v = {vdd}*(floor((v(vcode)+0.25)/2) - 2*floor((v(vcode)+0.25)/4))
bt2 t2s 0 v = {vdd}*(floor((v(vcode)+0.25)/4) - 2*floor((v(vcode)+0.25)/8))
bt3 t3s 0 v = {vdd}*(floor((v(vcode)+0.25)/8) - 2*floor((v(vcode)+0.25)/16))
bt4 t4s 0 v = {vdd}*(floor((v(vcode)+0.25)/16) - 2*floor((v(vcode)+0.25)/32))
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
dc vcode 0 31 1
let ich = i(vramp)
set wr_singlescale
wrdata dac.dat ich
.endc
.end
