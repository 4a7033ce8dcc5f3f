rowramp in-place characterisation: the macro's blocks measured in the macro, one sample, one ngspice session
* The real-number model's parameters (model/rowramp_model.sv) come from this deck, run by benches/trim.py on the
* sign-off header and netlist of the row's corner and mismatch sample. The macro (spice/rowramp.spice, the core as
* extracted) and its loads are those of the count deck (benches/count.sp), in the same order, so the kit draws the
* same mismatch for each device in both (design review DR1); only the bench sources and the fixture differ (no kit
* device among them), and the bench compares two devices' draws.
*  0. Two devices' mismatch draws (cmp_vl's input device M1, the DAC's fixed units), printed for the DR1 check:
*     the count deck prints the same two.
*  1. DC, codes 0..31: the charge current Ichg(code). RAMP is held at 0.38 V, below VL, by the fixture vfix/rfix
*     (1 Ohm), so the VL comparator holds the latch in the charging phase and the current into vfix is the
*     charge current. One DC sweep of the code source vcode, which sets the trim bits: each point starts from the
*     one before (most points still gmin-step, on the core's rhigh dividers: design note 29). Written to dac.dat
*     as "<code> <A>".
*  2. Two transients at codes c1 and c2, each from the operating point with RAMP held at 0.38 V (the bias settled,
*     the latch charging) and the fixture opened at 2 ns: the period and its parts, the comparators' delays at two
*     real slopes and the switching (DR8), over settled periods. Each runs about 6.5 periods of its code (from the
*     DC table; design note 29). A code is not stepped inside one run: a code that turns bits on upsets the DAC
*     for about 4 us (design note 16). Written to char_c1.dat and char_c2.dat.
*  3. The two devices' draws again, after the last analysis (DR28): nothing in this session re-parses the circuit
*     (alter only, no reset), and benches/trim.py checks that both prints agree.
.param code=16
* the two codes of the transients (bracketing the codes that the trim lands on, 5 to 23)
.param c1=4 c2=24
.param rfix=1 vfix=0.38
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam iref_p={iref}
.csparam c1_p={c1}
.csparam c2_p={c2}

* supply and references at their values from the start (the transients start from an operating point), through
* the source impedances of benches/ramp.sp
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 dc {vref}
rvref vrefs vref 100
iiref 0 iref dc {iref}
riref iref 0 100meg
* trim bits from a CMOS driver (1 kOhm), at the code vcode: each bit at the supply's level (rising with it in the
* transient); bit k of the code is floor(c/2^k) - 2*floor(c/2^(k+1)), with a quarter code of guard
vcode vcode 0 dc {code}
bt4 t4s 0 v = v(vsup)*(floor((v(vcode)+0.25)/16) - 2*floor((v(vcode)+0.25)/32))
bt3 t3s 0 v = v(vsup)*(floor((v(vcode)+0.25)/8) - 2*floor((v(vcode)+0.25)/16))
bt2 t2s 0 v = v(vsup)*(floor((v(vcode)+0.25)/4) - 2*floor((v(vcode)+0.25)/8))
bt1 t1s 0 v = v(vsup)*(floor((v(vcode)+0.25)/2) - 2*floor((v(vcode)+0.25)/4))
bt0 t0s 0 v = v(vsup)*(floor((v(vcode)+0.25)/1) - 2*floor((v(vcode)+0.25)/2))
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut vdd 0 vref iref t4 t3 t2 t1 t0 ramp dchg rowramp
* loads: a PWM comparator gate on RAMP (50 fF); the converter's clock input and the trim logic on DCHG
cramp ramp 0 50f
cdchg dchg 0 505f
* fixture: holds RAMP at vfix, for the DC currents through rfix (1 Ohm) and for each transient's operating point
* through the switch sfix (1 Ohm, opened at 2 ns by its control; 1 TOhm otherwise: 0.4 pA at most)
vfix fixs 0 {vfix}
rfix ramp fixs {rfix}
sfix ramp fixs fixc 0 fixsw
vfixc fixc 0 dc 0 pwl(0 1 2n 1 2.1n 0)
.model fixsw sw vt=0.5 vh=0 ron=1 roff=1e12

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
* the fixed units MF, named by their nets (PG, VDD, DF) in the simulated netlist (layout/sim_netlist.py)
let d3 = @n.xdut.xcore.xpmos_xdac_pg_vdd_xdac_df.nsg13_lv_pmos[delvto]
echo "cmp_vl_m1_delvto = $&d1" > draws.txt
echo "cmp_vl_m1_factuo = $&d2" >> draws.txt
echo "dac_fixed_delvto = $&d3" >> draws.txt
* 1. Ichg(code), DC: one sweep of the code
dc vcode 0 31 1
let ich = i(vfix)
unset wr_vecnames
wrdata dac.dat ich
set wr_vecnames
* each transient's length: 0.2 us, then 6.5 periods of its code estimated from the DC table with 3.75 pF for the
* 3 pF and the comparators' delays (a generous estimate: the first ramp starts from 0.38 V, then at least four
* whole periods; a run cut short fails the fit, never passes it)
let ich1 = ich[$&c1_p]
let ich2 = ich[$&c2_p]
let tstop1 = 0.2e-6 + 6.5*3.75e-12*0.3*(10/9)/ich1
let tstop2 = 0.2e-6 + 6.5*3.75e-12*0.3*(10/9)/ich2
* as strings, which outlive the DC plot
set tst1 = "$&tstop1"
set tst2 = "$&tstop2"
* 2. the transients at c1 and c2, each from the operating point with RAMP held by sfix, which opens at 2 ns
alter vcode dc = $&c1_p
alter rfix = 1e12
alter vfixc dc = 1
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph)
tran 0.5n $tst1 0 5n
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
tran 0.5n $tst2 0 5n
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
echo "tstop_c1 = $tst1" >> params.txt
echo "tstop_c2 = $tst2" >> params.txt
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
