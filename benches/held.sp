rowramp held-code bench: the whole macro at a code from its settled operating point, settled periods measured
* The drift bench's run (benches/trim.py drift): the code that the model search found, held at the row's supply and
* temperature. The frequency is a steady-state figure, so the run starts from the operating point with RAMP held at
* 0.38 V (the bias settled, the latch charging) and releases RAMP at 2 ns, as the characterisation's transients do
* (benches/char.sp; design note 29), instead of the supply ramp and the bias's 3-4 us of settling in benches/ramp.sp.
* Sources, loads and integration as in benches/ramp.sp; benches/measure.py reads the waveforms (freq_mhz).
.param code=16
* 0.5 us to the first discharge, then at least five periods of 2.00 MHz +-3%, so two follow a settled one
.param tstop=3.6u
.param vfix=0.38
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam code_p={code}
.csparam tstop_p={tstop}
* trim bits of the code (CMOS levels), MSB TRIM4
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supply, reference voltage and current and trim bits at their values from the start, through the source
* impedances of benches/ramp.sp
vsup vsup 0 dc {vdd}
rsup vsup vdd 1
csup vdd 0 100p
vvref vrefs 0 dc {vref}
rvref vrefs vref 100
iiref 0 iref dc {iref}
riref iref 0 100meg
vt4 t4s 0 dc {b4*vdd}
vt3 t3s 0 dc {b3*vdd}
vt2 t2s 0 dc {b2*vdd}
vt1 t1s 0 dc {b1*vdd}
vt0 t0s 0 dc {b0*vdd}
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut vdd 0 vref iref t4 t3 t2 t1 t0 ramp dchg rowramp
cramp ramp 0 50f
cdchg dchg 0 505f
* fixture: holds RAMP at vfix for the operating point through the switch sfix (1 Ohm), opened at 2 ns by its
* control (1 TOhm: 0.4 pA at most)
vfix fixs 0 {vfix}
sfix ramp fixs fixc 0 fixsw
vfixc fixc 0 dc 1 pwl(0 1 2n 1 2.1n 0)
.model fixsw sw vt=0.5 vh=0 ron=1 roff=1e12

.include $ROOT/spice/rowramp.spice
* integration as in benches/ramp.sp (design notes 4 and 23)
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-15

.control
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let ramp = v(ramp)
let dchg = v(dchg)
let idd = -i(vsup)
let vltap = v(xdut.vl)
let vhtap = v(xdut.vh)
let ph = v(xdut.ph)
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f ramp.dat params.txt
wrdata ramp.dat vdd_v ramp dchg idd vltap vhtap ph
echo "vdd = $&vdd_p" > params.txt
echo "vref = $&vref_p" >> params.txt
echo "code = $&code_p" >> params.txt
echo "tstop = $&tstop_p" >> params.txt
.endc
.end
