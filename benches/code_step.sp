rowramp code-step bench: the whole macro powered up at code 16, then five live code steps, measured by benches/measure.py
* Sources and loads as benches/ramp.sp. The trim bits come from a CMOS driver through 1 kOhm with 2 ns edges and
* step together: 16 -> 15 and 15 -> 16 (the carry, every bit changes), 16 -> 31, 31 -> 0 and 0 -> 31. Each code is
* held for at least four whole periods after the step at the slowest corner (slow: 546 ns at code 15, 539 ns at 16,
* 694 ns at 0, 448 ns at 31), the power-up code until the periods have settled (4 us at fast).
.param code=16
.param trise=200n tedge=2n
.param tup=4.3u tseg15=2.75u tseg16=2.75u tseg0=3.5u tseg31=2.3u
.param ts1={tup} ts2={ts1+tseg15} ts3={ts2+tseg16} ts4={ts3+tseg31} ts5={ts4+tseg0} tstop={ts5+tseg31}
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam tstop_p={tstop}
.csparam ts1_p={ts1}
.csparam ts2_p={ts2}
.csparam ts3_p={ts3}
.csparam ts4_p={ts4}
.csparam ts5_p={ts5}

* supply, reference voltage and current as in benches/ramp.sp
vsup vsup 0 pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
iiref 0 iref pwl(0 0 10n 0 {10n+trise} {iref})
riref iref 0 100meg
* trim bits: code 16 from power-up, then 15, 16, 31, 0, 31 at ts1..ts5
vt4 t4s 0 pwl(0 0 10n 0 {10n+trise} {vdd} {ts1} {vdd} {ts1+tedge} 0 {ts2} 0 {ts2+tedge} {vdd} {ts4} {vdd}
+ {ts4+tedge} 0 {ts5} 0 {ts5+tedge} {vdd})
vt3 t3s 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0 {ts3} 0 {ts3+tedge} {vdd} {ts4} {vdd}
+ {ts4+tedge} 0 {ts5} 0 {ts5+tedge} {vdd})
vt2 t2s 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0 {ts3} 0 {ts3+tedge} {vdd} {ts4} {vdd}
+ {ts4+tedge} 0 {ts5} 0 {ts5+tedge} {vdd})
vt1 t1s 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0 {ts3} 0 {ts3+tedge} {vdd} {ts4} {vdd}
+ {ts4+tedge} 0 {ts5} 0 {ts5+tedge} {vdd})
vt0 t0s 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts2} {vdd} {ts2+tedge} 0 {ts3} 0 {ts3+tedge} {vdd} {ts4} {vdd}
+ {ts4+tedge} 0 {ts5} 0 {ts5+tedge} {vdd})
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

* saved: supply, DCHG, and the DAC's steering-gate line PGC and gate line PG (flat extracted names)
.control
save v(vdd) v(dchg) v(xdut.xcore.xdac_pgc) v(xdut.xcore.xdac_pg)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let dchg = v(dchg)
let pgc = v(xdut.xcore.xdac_pgc)
let pg = v(xdut.xcore.xdac_pg)
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f step.dat params.txt
wrdata step.dat vdd_v dchg pgc pg
echo "vdd = $&vdd_p" > params.txt
echo "tstop = $&tstop_p" >> params.txt
echo "steps = $&ts1_p 16 15, $&ts2_p 15 16, $&ts3_p 16 31, $&ts4_p 31 0, $&ts5_p 0 31" >> params.txt
.endc
.end
