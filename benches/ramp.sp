rowramp ramp bench: the whole macro from a supply ramp, settled periods measured by benches/measure.py
* Sources are the bench's: the supply, the reference voltage, the reference current and the trim bits, each through
* a real source impedance and with real edges, all rising with the supply. Loads are the next stages': RAMP drives a
* PWM comparator gate (50 fF), DCHG the converter's clock input (0.5 pF) and the trim logic's input (5 fF).
.param code=16
* bench timing: supply ramp 0.2 us, then long enough for the bias to settle (periods within 0.05% of the one before
* after 2.6-4.3 us with the DAC's slew assist) and at least three settled periods at the slowest code and corner
.param trise=200n tstop=6.5u
.csparam vdd_p={vdd}
.csparam vref_p={vref}
.csparam code_p={code}
.csparam tstop_p={tstop}
.csparam trise_p={trise}
* trim bits of the code (CMOS levels), MSB TRIM4
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* supply: 1 ohm source resistance and 100 pF of decoupling at the macro's pins, 0 -> vdd in trise (the start
* time counts from 90% of it); idd is read at the source, averaged over whole periods
vsup vsup 0 pwl(0 0 10n 0 {10n+trise} {vdd})
rsup vsup vdd 1
csup vdd 0 100p
* reference voltage: a buffered reference, 100 ohm output resistance, follows the supply up
vvref vrefs 0 pwl(0 0 10n 0 {10n+trise} {vref})
rvref vrefs vref 100
* reference current: sourced into IREF, 100 MOhm output resistance, follows the supply up
iiref 0 iref pwl(0 0 10n 0 {10n+trise} {iref})
riref iref 0 100meg
* trim bits from a CMOS driver: 1 kOhm, edges with the supply
vt4 t4s 0 pwl(0 0 10n 0 {10n+trise} {b4*vdd})
vt3 t3s 0 pwl(0 0 10n 0 {10n+trise} {b3*vdd})
vt2 t2s 0 pwl(0 0 10n 0 {10n+trise} {b2*vdd})
vt1 t1s 0 pwl(0 0 10n 0 {10n+trise} {b1*vdd})
vt0 t0s 0 pwl(0 0 10n 0 {10n+trise} {b0*vdd})
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

xdut vdd 0 vref iref t4 t3 t2 t1 t0 ramp dchg rowramp
cramp ramp 0 50f
cdchg dchg 0 505f

.include $ROOT/spice/rowramp.spice
* integration (design notes 4 and 23): gear, reltol 1e-4, steps of at most 5 ns; chgtol 1e-15 C keeps the
* step control on the comparators' small internal charges, and rshunt = 10 GOhm from every node to ground
* regularises the kit resistor models' internal nodes (without them runs stopped with "Timestep too small" as a
* comparator switched). rshunt moves no current by more than 0.7 V / 10 GOhm = 70 pA: 0.003% of Ichg.
.option method=gear reltol=1e-4 rshunt=1e10 chgtol=1e-15

* saved: supply, ramp, DCHG, supply current, the ladder taps, the steering phase PH (the discharge switch's gate),
* from which benches/measure.py takes the in-circuit comparator delays td_vl_ns and td_vh_ns (DR9), its complement
* PHB (the phases' overlap once the supply is at 90%, phase_overlap_ns), and the enable EN
* of the DAC's slew assist (xdac_en: the core is simulated as extracted, a flat netlist in which the schematic's
* xdac/en is named xdac_en; a --schematic run of this deck needs xdac.en)
.control
save v(vdd) v(ramp) v(dchg) i(vsup) v(xdut.vl) v(xdut.vh) v(xdut.ph) v(xdut.phb) v(xdut.xcore.xdac_en)
tran 0.5n $&tstop_p 0 5n
let vdd_v = v(vdd)
let ramp = v(ramp)
let dchg = v(dchg)
let idd = -i(vsup)
let vltap = v(xdut.vl)
let vhtap = v(xdut.vh)
let ph = v(xdut.ph)
let phb = v(xdut.phb)
set wr_singlescale
set wr_vecnames
option numdgt=10
shell rm -f ramp.dat params.txt
wrdata ramp.dat vdd_v ramp dchg idd vltap vhtap ph phb
echo "vdd = $&vdd_p" > params.txt
echo "vref = $&vref_p" >> params.txt
echo "code = $&code_p" >> params.txt
echo "trise = $&trise_p" >> params.txt
echo "tstop = $&tstop_p" >> params.txt
* the DAC's slew assist (a one-way loop on the gate line PG) must be off once the line has settled: the magnitude of
* its enable EN, 10 ns before the end of the run, in volts
let t_assist = tstop_p - 10e-9
meas tran en_end find v(xdut.xcore.xdac_en) at=$&t_assist
let slew_assist_v = abs(en_end)
echo "slew_assist_v = $&slew_assist_v"
.endc
.end
