rowramp count: the macro at the searched code with the trim logic counting once, in ngspice with d_cosim (Icarus)
* benches/trim.py runs this after the model search, on the same sign-off header and netlist as the
* characterisation (benches/char.sp): the same macro, bench sources, loads and fixture in the same order, so every
* device has the same mismatch draw (design review DR1; the two decks print two devices' draws to compare). The trim
* bits come from the RTL (rtl/rowramp_trim.sv in benches/logic/count_top.sv, measure mode at the searched code) and
* its dchg input from DCHG. d_cosim's Icarus runs one analysis per ngspice process, so this is a process of its own
* (design note 17). The RTL writes count.txt when it is done.
.param trise=200n tstop=40u
.param rfix=1e12 vfix=0.38
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam iref_p={iref}
.csparam tstop_p={tstop}
.csparam trise_p={trise}

* supply and references as in benches/ramp.sp
vsup vsup 0 pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
iiref 0 iref pwl(0 0 10n 0 {10n+trise} {iref})
riref iref 0 100meg
* trim bits: the trim logic's code (d_cosim below) through dac_bridges (1 ns edges, 0 / vdd) and 1 kOhm each,
* the CMOS driver of the other benches
atrim [code4 code3 code2 code1 code0] [t4s t3s t2s t1s t0s] trimdrv
.model trimdrv dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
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

* the trim logic: DCHG into its synchroniser through an adc_bridge at vdd/2; its code out (the result in count.txt)
adchg [dchg] [dchgd] dchgrx
.model dchgrx adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
atrimlogic [dchgd] [code4 code3 code2 code1 code0] trimlogic
.model trimlogic d_cosim simulation="ivlng" sim_args=["count_top.vvp"]

.include $ROOT/spice/rowramp.spice
* integration as in benches/ramp.sp (design notes 4 and 23); ngspice cuts trtol to 1 in a circuit with XSPICE
* instances unless xtrtol says otherwise, so the control section sets it to the other decks' 7 (design note 33)
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-15

.control
shell rm -f count.dat params.txt draws.txt
set wr_singlescale
set wr_vecnames
option numdgt=10
* the draws of the same two devices as benches/char.sp (DR1)
let d1 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[delvto]
let d2 = @n.xdut.xcvl.xm1.nsg13_lv_pmos[factuo]
* the fixed units MF, named by their nets (PG, VDD, DF) in the simulated netlist (layout/sim_netlist.py)
let d3 = @n.xdut.xcore.xpmos_xdac_pg_vdd_xdac_df.nsg13_lv_pmos[delvto]
echo "cmp_vl_m1_delvto = $&d1" > draws.txt
echo "cmp_vl_m1_factuo = $&d2" >> draws.txt
echo "dac_fixed_delvto = $&d3" >> draws.txt
save v(vdd) v(ramp) v(dchg)
set xtrtol=7
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let ramp = v(ramp)
let dchg = v(dchg)
wrdata count.dat vdd_v ramp dchg
echo "vdd = $&vdd_p" > params.txt
echo "tstop = $&tstop_p" >> params.txt
.endc
.end
