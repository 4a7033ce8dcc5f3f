rowramp IREF-step bench: the whole macro at code 16, the reference current stepped up 2% and back, measured by benches/measure.py
* Sources and loads as benches/ramp.sp, the trim bits at code 16. After the power-up, IREF steps from iref to
* 1.02 iref and back, each edge 10 ns: every current of the macro follows through the reference diodes' loops (MNR
* under MNRC, N0 under N0C) and the DAC's gate line PG, whose slew assist may act on the step down (it sinks PG when
* PG stands high). Each level is held for at least four whole periods at the slowest corner (539 ns at code 16).
.param code=16
.param trise=200n tedge=10n
.param tup=4.3u tseg=2.75u
.param ts1={tup} ts2={ts1+tseg} tstop={ts2+tseg}
.csparam vdd_p={vdd}
.csparam tstop_p={tstop}
.csparam ts1_p={ts1}
.csparam ts2_p={ts2}
.csparam i0_p={iref*1e6}
.csparam i1_p={iref*1.02e6}

vsup vsup 0 pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
* reference current: sourced into IREF, 100 MOhm output resistance, follows the supply up, then the two steps
iiref 0 iref pwl(0 0 10n 0 {10n+trise} {iref} {ts1} {iref} {ts1+tedge} {1.02*iref} {ts2} {1.02*iref}
+ {ts2+tedge} {iref})
riref iref 0 100meg
* trim bits at code 16 (CMOS levels through 1 kOhm)
vt4 t4s 0 pwl(0 0 10n 0 {10n+trise} {vdd})
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut vdd 0 vref iref t4 t3 t2 t1 t0 ramp dchg rowramp
cramp ramp 0 50f
cdchg dchg 0 505f

.include $ROOT/spice/rowramp.spice
* integration as benches/ramp.sp (design notes 4 and 23)
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-15

* saved: supply, DCHG, the slew assist's enable EN (flat extracted name xdac_en)
.control
save v(vdd) v(dchg) v(xdut.xcore.xdac_en)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let dchg = v(dchg)
let en = v(xdut.xcore.xdac_en)
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f step.dat params.txt
wrdata step.dat vdd_v dchg en
echo "vdd = $&vdd_p" > params.txt
echo "tstop = $&tstop_p" >> params.txt
echo "steps = $&ts1_p $&i0_p $&i1_p, $&ts2_p $&i1_p $&i0_p" >> params.txt
.endc
.end
