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
*     current into vfix is the charge current. One DC sweep of the code source vcode in 32nds of a code: between
*     two codes each bit that changes moves linearly from one level to the other, so each point starts close to
*     the one before (a whole-code step gmin-stepped at almost every code, design note 33). The integer codes are
*     written to dac.dat as "<code> <A>".
*  2. Two transients from a supply ramp, as benches/ramp.sp, at codes c1 and c2: the period and its parts, the
*     comparators' delays at two real slopes and the switching (DR8). A code is not stepped inside one run: a code
*     that turns bits on upsets the DAC for about 4 us (design note 16). Written to char_c1.dat and char_c2.dat.
*  3. The two devices' draws again, after the last analysis (DR28): nothing in this session re-parses the circuit
*     (alter only, no reset), and benches/trim.py checks that both prints agree.
.param code=16
.param trise=200n
* the two codes of the transients (bracketing the codes that the trim lands on, 5 to 23), and the run length: the
* bias settles by 4.3 us (every corner, nominal), then two settled periods at c1 even if it settles a period later
.param c1=4 c2=24 tstop=5.8u
.param rfix=1e12 vfix=0.38
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam iref_p={iref}
.csparam tstop_p={tstop}
.csparam c1_p={c1}
.csparam c2_p={c2}
.csparam trise_p={trise}

* supply, references and trim bits as in benches/ramp.sp: DC values for the operating points, the supply ramp for
* the transient
vsup vsup 0 dc {vdd} pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 dc {vref} pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
iiref 0 iref dc {iref} pwl(0 0 10n 0 {10n+trise} {iref})
riref iref 0 100meg
* trim bits from a CMOS driver (1 kOhm), at the code vcode: each bit at the supply's level (rising with it in the
* transient). Bit k (weight w = 2^k) of code n is floor(n/w) - 2*floor(n/2w); between codes n and n+1 (the DC
* sweep's intermediate points only) each bit moves linearly from its level at n to its level at n+1
.func trim_bitw(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func trim_bit(c, w) {trim_bitw(floor(c), w) + (c - floor(c))*(trim_bitw(floor(c)+1, w) - trim_bitw(floor(c), w))}
vcode vcode 0 dc {code}
bt4 t4s 0 v = v(vsup)*trim_bit(v(vcode), 16)
bt3 t3s 0 v = v(vsup)*trim_bit(v(vcode), 8)
bt2 t2s 0 v = v(vsup)*trim_bit(v(vcode), 4)
bt1 t1s 0 v = v(vsup)*trim_bit(v(vcode), 2)
bt0 t0s 0 v = v(vsup)*trim_bit(v(vcode), 1)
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
* integration as in benches/ramp.sp (design notes 4 and 23)
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-15

.control
shell rm -f dac.dat char_c1.dat char_c2.dat params.txt draws.txt draws_end.txt
set wr_singlescale
set wr_vecnames
option numdgt=10
* 0. the draws (DR1)
let d1 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[delvto]
let d2 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[factuo]
let d3 = @n.xdut.xcore.xpmos_xdac_pg_vdd_xdac_df.nsg13_lv_pmos[delvto]
echo "cmp_vl_m1_delvto = $&d1" > draws.txt
echo "cmp_vl_m1_factuo = $&d2" >> draws.txt
echo "dac_fixed_delvto = $&d3" >> draws.txt
* 1. Ichg(code), DC: one sweep of the code in 32nds; point 32k is code k (its node voltage is written as the code)
alter rfix = 1
dc vcode 0 31 0.03125
let ich = i(vfix)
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
unset wr_vecnames
wrdata dac.dat ichg
set wr_vecnames
* 2. the transients at c1 and c2
alter rfix = 1e12
alter vcode dc = $&c1_p
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let ramp = v(ramp)
let dchg = v(dchg)
let idd = -i(vsup)
let vltap = v(xdut.vl)
let vhtap = v(xdut.vh)
let ph = v(xdut.ph)
wrdata char_c1.dat vdd_v ramp dchg idd vltap vhtap ph
alter vcode dc = $&c2_p
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph)
tran 0.5n $&tstop_p 0 5n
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
* 3. the draws after the last analysis (DR28)
let d1 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[delvto]
let d2 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[factuo]
let d3 = @n.xdut.xcore.xpmos_xdac_pg_vdd_xdac_df.nsg13_lv_pmos[delvto]
echo "cmp_vl_m1_delvto = $&d1" > draws_end.txt
echo "cmp_vl_m1_factuo = $&d2" >> draws_end.txt
echo "dac_fixed_delvto = $&d3" >> draws_end.txt
.endc
.end
