rowramp in-place characterisation: the macro's blocks measured in the macro, one sample, one ngspice session
* The real-number model's parameters (model/rowramp_model.sv) come from this deck, run by benches/trim.py on the
* sign-off header and netlist of the row's corner and mismatch sample. The macro (spice/rowramp.spice, the core as
* extracted) and every bench source and load are those of the count deck (benches/count.sp), in the same order, so
* the kit draws the same mismatch for each device in both (design review DR1); the bench fixture is switched by
* alter and alterparam, and reset keeps the draw.
*  0. Two devices' mismatch draws (cmp_vl's input device M1, the DAC's fixed units), printed for the DR1 check:
*     the count deck prints the same two.
*  1. DC, codes 0..31: the charge current Ichg(code). RAMP is held at 0.38 V, below VL, by the fixture vfix/rfix
*     (rfix = 1 Ohm here, 1 TOhm otherwise), so the VL comparator holds the latch in the charging phase and the
*     current into vfix is the charge current. The code is set by altering the trim bits' DC values (no reset, no
*     model reload). Written to dac.dat as "<code> <A>".
*  2. Two transients from a supply ramp, as benches/ramp.sp, at codes c1 and c2: the period and its parts, the
*     comparators' delays at two real slopes and the switching (DR8). A code is not stepped inside one run: a code
*     that turns bits on upsets the DAC for about 4 us (design note 16). Written to char_c1.dat and char_c2.dat.
.param code=16
.param trise=200n
* the two codes of the transients (bracketing the codes that the trim lands on, 5 to 23), and the run length of
* benches/ramp.sp (the bias settles, then at least three settled periods)
.param c1=4 c2=24 tstop=6.5u
.param rfix=1e12 vfix=0.38
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam iref_p={iref}
.csparam tstop_p={tstop}
.csparam c1_p={c1}
.csparam c2_p={c2}
.csparam trise_p={trise}
* bit k of a code
.func bit(c, k) {floor(c/pow(2,k)) - 2*floor(c/pow(2,k+1))}

* supply, references and trim bits as in benches/ramp.sp: DC values for the operating points, the supply ramp for
* the transient
vsup vsup 0 dc {vdd} pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 dc {vref} pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
iiref 0 iref dc {iref} pwl(0 0 10n 0 {10n+trise} {iref})
riref iref 0 100meg
* trim bits from a CMOS driver (1 kOhm), at the code: rising with the supply in the transient
vt4 t4s 0 dc {vdd*bit(code,4)} pwl(0 0 10n 0 {10n+trise} {vdd*bit(code,4)})
vt3 t3s 0 dc {vdd*bit(code,3)} pwl(0 0 10n 0 {10n+trise} {vdd*bit(code,3)})
vt2 t2s 0 dc {vdd*bit(code,2)} pwl(0 0 10n 0 {10n+trise} {vdd*bit(code,2)})
vt1 t1s 0 dc {vdd*bit(code,1)} pwl(0 0 10n 0 {10n+trise} {vdd*bit(code,1)})
vt0 t0s 0 dc {vdd*bit(code,0)} pwl(0 0 10n 0 {10n+trise} {vdd*bit(code,0)})
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut vdd 0 vref iref t4 t3 t2 t1 t0 ramp dchg rowramp
* loads: a PWM comparator gate on RAMP (50 fF); the converter's clock input and the trim logic on DCHG
cramp ramp 0 50f
cdchg dchg 0 505f
* fixture: holds RAMP for the DC currents (rfix = 1 Ohm), 1 TOhm in the transient (0.4 pA at most, 0.00001% of Ichg)
vfix fixs 0 {vfix}
rfix ramp fixs {rfix}

.include $ROOT/spice/rowramp.spice
* integration as in benches/ramp.sp (design note 4)
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-16

.control
shell rm -f dac.dat char_c1.dat char_c2.dat params.txt draws.txt
set wr_singlescale
set wr_vecnames
option numdgt=10
* 0. the draws (DR1)
let d1 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[delvto]
let d2 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[factuo]
let d3 = @n.xdut.xcore.x2.nsg13_lv_pmos[delvto]
echo "cmp_vl_m1_delvto = $&d1" > draws.txt
echo "cmp_vl_m1_factuo = $&d2" >> draws.txt
echo "dac_fixed_delvto = $&d3" >> draws.txt
* 1. Ichg(code), DC
alterparam rfix = 1
reset
let c = 0
while c < 32
  let v4 = $&vdd_p * (floor(c/16) - 2*floor(c/32))
  let v3 = $&vdd_p * (floor(c/8) - 2*floor(c/16))
  let v2 = $&vdd_p * (floor(c/4) - 2*floor(c/8))
  let v1 = $&vdd_p * (floor(c/2) - 2*floor(c/4))
  let v0 = $&vdd_p * (c - 2*floor(c/2))
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  op
  let ich = i(vfix)
  echo $&c $&ich >> dac.dat
  let c = c + 1
end
* 2. the transients at c1 and c2
alterparam rfix = 1e12
alterparam code = $&c1_p
reset
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph)
tran 0.5n $&tstop_p 0 1n
let vdd_v = v(vdd)
let ramp = v(ramp)
let dchg = v(dchg)
let idd = -i(vsup)
let vltap = v(xdut.vl)
let vhtap = v(xdut.vh)
let ph = v(xdut.ph)
wrdata char_c1.dat vdd_v ramp dchg idd vltap vhtap ph
alterparam code = $&c2_p
reset
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph)
tran 0.5n $&tstop_p 0 1n
let vdd_v = v(vdd)
let ramp = v(ramp)
let dchg = v(dchg)
let idd = -i(vsup)
let vltap = v(xdut.vl)
let vhtap = v(xdut.vh)
let ph = v(xdut.ph)
wrdata char_c2.dat vdd_v ramp dchg idd vltap vhtap ph
echo "vdd = $&vdd_p" > params.txt
echo "vref = $&vref_p" >> params.txt
echo "iref = $&iref_p" >> params.txt
echo "trise = $&trise_p" >> params.txt
echo "tstop = $&tstop_p" >> params.txt
echo "c1 = $&c1_p" >> params.txt
echo "c2 = $&c2_p" >> params.txt
.endc
.end
