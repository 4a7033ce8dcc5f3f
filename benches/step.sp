rowramp code-step bench: the macro from a supply ramp at code ca, stepped to cb and back, periods after each step
* Sources and loads as benches/ramp.sp. The trim bits are PWL sources (1 ns edges, 1 kOhm) that step the code on
* the running macro twice: chain 1 is 15 -> 16 -> 15 (every bit changes: the worst +1 and -1 steps), chain 2 is
* 0 -> 31 -> 0. The segments hold 77-78 periods after each step at the slow corner (settled: 538.5 ns at code 16,
* 546.1 ns at 15, 447.4 ns at 31, 693.8 ns at 0; this bench's slow runs), so that the trim logic's count window
* (edges 10 to 74 after the step) and a settled tail fit before the next step or the end, one or two edges past the
* 76 that benches/step.py needs; benches/step.py measures it. The periods shorten with the corner's supply (typ
* 0.907, fast 0.817 of slow's at every one of the four codes, 1.20 and 1.32 V against 1.08 V), so the segments
* scale by ks, 1 at 1.08 V, 0.91 at 1.20 V, 0.82 at 1.32 V: 78-81 periods at typ and fast. A segment short of its
* 76 edges fails the measurement.
.param chain=1
.param trise=200n tfirst=5u
.param ca={chain == 1 ? 15 : 0}
.param cb={chain == 1 ? 16 : 31}
.param ks={min(1, 1 - 0.75*(vdd - 1.08))}
* segment lengths: 77-78 slow periods of the code after the step
.param tseg1={ks * (chain == 1 ? 42u : 35.5u)}
.param tseg2={ks * (chain == 1 ? 43u : 54u)}
.param t1={tfirst} t2={tfirst + tseg1} tstop={tfirst + tseg1 + tseg2}
.csparam vdd_p={vdd}
.csparam tstop_p={tstop}
.csparam chain_p={chain}
.csparam ca_p={ca}
.csparam cb_p={cb}
.csparam t1_p={t1}
.csparam t2_p={t2}
* bit k of a code
.func bit(c, w) {floor(c/w) - 2*floor(c/(2*w))}

vsup vsup 0 pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
iiref 0 iref pwl(0 0 10n 0 {10n+trise} {iref})
riref iref 0 100meg
* trim bits: ca with the supply, cb from t1, ca again from t2
vt4 t4s 0 pwl(0 0 10n 0 {10n+trise} {bit(ca,16)*vdd} {t1} {bit(ca,16)*vdd} {t1+1n} {bit(cb,16)*vdd} {t2} {bit(cb,16)*vdd} {t2+1n} {bit(ca,16)*vdd})
vt3 t3s 0 pwl(0 0 10n 0 {10n+trise} {bit(ca,8)*vdd} {t1} {bit(ca,8)*vdd} {t1+1n} {bit(cb,8)*vdd} {t2} {bit(cb,8)*vdd} {t2+1n} {bit(ca,8)*vdd})
vt2 t2s 0 pwl(0 0 10n 0 {10n+trise} {bit(ca,4)*vdd} {t1} {bit(ca,4)*vdd} {t1+1n} {bit(cb,4)*vdd} {t2} {bit(cb,4)*vdd} {t2+1n} {bit(ca,4)*vdd})
vt1 t1s 0 pwl(0 0 10n 0 {10n+trise} {bit(ca,2)*vdd} {t1} {bit(ca,2)*vdd} {t1+1n} {bit(cb,2)*vdd} {t2} {bit(cb,2)*vdd} {t2+1n} {bit(ca,2)*vdd})
vt0 t0s 0 pwl(0 0 10n 0 {10n+trise} {bit(ca,1)*vdd} {t1} {bit(ca,1)*vdd} {t1+1n} {bit(cb,1)*vdd} {t2} {bit(cb,1)*vdd} {t2+1n} {bit(ca,1)*vdd})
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

.control
save v(vdd) v(dchg)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let dchg = v(dchg)
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f step.dat params.txt
wrdata step.dat vdd_v dchg
echo "vdd = $&vdd_p" > params.txt
echo "tstop = $&tstop_p" >> params.txt
echo "chain = $&chain_p" >> params.txt
echo "code_a = $&ca_p" >> params.txt
echo "code_b = $&cb_p" >> params.txt
echo "t_step1 = $&t1_p" >> params.txt
echo "t_step2 = $&t2_p" >> params.txt
.endc
.end
