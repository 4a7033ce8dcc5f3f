rowramp loop-step bench: the macro at code 16 from a supply ramp, then IREF and VDD stepped 2% and back
* Sources and loads as benches/ramp.sp, the trim bits at code 16. After the power-up, four steps with 10 ns edges:
* IREF +2%, IREF back, VDD +2% (the supply source, through rsup), VDD back. The bias loops' nodes are saved for
* benches/loop_step.py, which takes their means over whole DCHG periods.
.param code=16
.param trise=200n tedge=10n
* timing: 4.5 us of power-up (every loop node's period means within 0.04 mV of their settled value from 3 us on, at
* every corner), then 3.5 us a step: at least 5 whole periods at the slowest corner (538.5 ns at slow), the last 3
* giving the settled value; 18.5 us in all, about 2 CPU-minutes a run
.param tup=4.5u tseg=3.5u
.param ts1={tup} ts2={ts1+tseg} ts3={ts2+tseg} ts4={ts3+tseg} tstop={ts4+tseg}
.csparam vdd_p={vdd}
.csparam tstop_p={tstop}
.csparam ts1_p={ts1}
.csparam ts2_p={ts2}
.csparam ts3_p={ts3}
.csparam ts4_p={ts4}
* bit k of a code
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}

* supply: the VDD steps ride on the source, behind the same 1 ohm and 100 pF
vsup vsup 0 pwl(0 0 10n 0 {10n+trise} {vdd} {ts3} {vdd} {ts3+tedge} {1.02*vdd} {ts4} {1.02*vdd} {ts4+tedge} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
* reference current with the IREF steps
iiref 0 iref pwl(0 0 10n 0 {10n+trise} {iref} {ts1} {iref} {ts1+tedge} {1.02*iref} {ts2} {1.02*iref}
+ {ts2+tedge} {iref})
riref iref 0 100meg
* trim bits at the code from a CMOS driver on the macro's supply: they follow the source through the VDD steps
et4 t4s 0 vsup 0 {bit(code,16)}
et3 t3s 0 vsup 0 {bit(code,8)}
et2 t2s 0 vsup 0 {bit(code,4)}
et1 t1s 0 vsup 0 {bit(code,2)}
et0 t0s 0 vsup 0 {bit(code,1)}
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut vdd 0 vref iref t4 t3 t2 t1 t0 ramp dchg rowramp
cramp ramp 0 50f
cdchg dchg 0 505f

.include $ROOT/spice/rowramp.spice
* integration as in benches/ramp.sp (design notes 4 and 23)
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-15

* saved: supply, DCHG, the loops' nodes (flat names of the extracted core): the IREF diode, the cascode lines NCD
* and NCAS, the DAC's gate line PG and switch gate line PGC, the mirror input IOUT, the slew assist's enable EN
.control
save v(vdd) v(dchg) v(iref) v(xdut.xcore.xdac_ncd) v(xdut.xcore.xmir_ncas) v(xdut.xcore.xdac_pg)
+ v(xdut.xcore.xdac_pgc) v(xdut.xcore.iout) v(xdut.xcore.xdac_en)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let dchg = v(dchg)
let iref = v(iref)
let ncd = v(xdut.xcore.xdac_ncd)
let ncas = v(xdut.xcore.xmir_ncas)
let pg = v(xdut.xcore.xdac_pg)
let pgc = v(xdut.xcore.xdac_pgc)
let iout = v(xdut.xcore.iout)
let en = v(xdut.xcore.xdac_en)
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f loop.dat params.txt
wrdata loop.dat vdd_v dchg iref ncd ncas pg pgc iout en
echo "vdd = $&vdd_p" > params.txt
echo "tstop = $&tstop_p" >> params.txt
echo "t_step1 = $&ts1_p" >> params.txt
echo "t_step2 = $&ts2_p" >> params.txt
echo "t_step3 = $&ts3_p" >> params.txt
echo "t_step4 = $&ts4_p" >> params.txt
.endc
.end
