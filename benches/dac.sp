rowramp ramp_core: trim DAC transfer, charge current at every code (DC, charging phase)
* RAMP is held at mid-ramp (0.55 V) by a bench source whose current is the charge current. PH = 0, PHB = vdd.
* IREF comes from the bench reference current, sourced into the pin with a 100 MOhm output resistance (as in ramp.sp).
* IBL and IBH are loaded by a PMOS diode from VDD each, as the comparators' bias diodes load them.
* The bits follow the code source vcode through 1 kOhm each (bit k, weight w = 2^k, of code n is
* floor(n/w) - 2*floor(n/2w)). One DC sweep of vcode over 0..31 in 32nds of a code: between codes n and n+1 each
* bit that changes moves linearly from one level to the other, so each point starts close to the one before (a
* whole-code step gmin-stepped at almost every code, design note 33). Writes "<code> <charge current in A>" to
* dac.dat for the integer codes 0..31; benches/measure.py reads it and prints the step, the 15->16 carry DNL and
* the code-16 current.
vdd VDD 0 {vdd}
iiref 0 IREF {iref}
riref IREF 0 100meg
vramp RAMP 0 0.55
vph PH 0 0
vphb PHB 0 {vdd}
.func trim_bitw(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func trim_bit(c, w) {trim_bitw(floor(c), w) + (c - floor(c))*(trim_bitw(floor(c)+1, w) - trim_bitw(floor(c), w))}
vcode vcode 0 0
bt0 t0s 0 v = {vdd}*trim_bit(v(vcode), 1)
bt1 t1s 0 v = {vdd}*trim_bit(v(vcode), 2)
bt2 t2s 0 v = {vdd}*trim_bit(v(vcode), 4)
bt3 t3s 0 v = {vdd}*trim_bit(v(vcode), 8)
bt4 t4s 0 v = {vdd}*trim_bit(v(vcode), 16)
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
* point 32k of the sweep is code k (its node voltage is written as the code)
dc vcode 0 31 0.03125
let ich = i(vramp)
let vc = v(vcode)
set dcplot = $curplot
setplot new
let code = vector(32)
let ichg = vector(32)
let k = 0
while k < 32
  let code[k] = {$dcplot}.vc[32*k]
  let ichg[k] = {$dcplot}.ich[32*k]
  let k = k + 1
end
setscale code
set wr_singlescale
wrdata dac.dat ichg
.endc
.end
