cmp_vh delay bench: RAMP rising through VH from the real ladder, then discharging; SET drives the real SR latch
* A plain deck for sign-off (signoff sim CONFIG cmp_vh_delay): cells ladder, cmp_vh and ramp_latch, as in the macro.
* Sources: the supply ramps up in 100 ns through 1 Ohm; VREF is a buffered reference (100 Ohm) into the ladder,
*   whose VH tap (decoupled inside the ladder) feeds the comparator; IB is sunk by a copy of the core's bias leg
*   (cascoded NMOS mirror of the bench's reference current, a quarter of it, as trim_dac's MNH/MNHC);
*   RAMP, from a source through 1 kOhm into 3 pF (the ramp capacitor), rises at `slope` from 0.65 V to 0.75 V
*   and then falls at the discharge rate (6.4 V/us) to 0.60 V, as the ramp does once DCHG is set.
* Load: the real next stage, ramp_latch (its SET input), with the steering switches' gates (5 fF each) on PH and PHB
*   and the converter's clock (0.5 pF) on DCHG; RST (cmp_vl's output in the circuit) is high until 0.7 us, so the
*   latch starts in the charging state, then low through 1 kOhm.
* Two runs in one session: first RAMP rises at 0.1 V/us, which gives the comparator's trip level (trip_mv, RAMP at
*   SET's edge minus the tap, the built-in imbalance included); then at `slope`.
* Figures: td_int_ns (RAMP crossing the trip level found in the first run -> SET rising through VDD/2: the comparator's
*   own delay, positive by construction; the row figure for td(VH)), td_ns (from RAMP crossing the tap's own voltage),
*   td_vh_ns (RAMP crossing vref*7/8 on its rise -> SET rising through VDD/2: the delay against the nominal level,
*   tap kick included, that sets the overshoot; the latch adds about 0.2 ns to the steering gate PH, which the
*   ramp bench's td_vh_ns includes; a comparator of the wrong sense gives SET's rise only when the ramp falls
*   back through VH, about 90 ns later), idd_ua (the comparator's own supply current at rest, RAMP below VH, IB's
*   2.5 uA included), vmargin_tail1_mv..vmargin_tail3_mv (Vds - Vdsat of the three tails from the model's
*   vds/vdss, at rest just before the crossing; rule: >= 50 mV), dvh_mv (the VH tap's largest move while RAMP
*   rises through it), set_rest_v.
* slope is the ramp's rise rate in V/us (0.71 nominal at typ code 16; 0.95 at fast code 29).
.param slope=0.71
.csparam slope_p={slope}
* sl is the rate of the run in progress: 0.1 V/us for the trip level, then `slope`
.param sl=0.1
.param t0=1.0u
.param trise={0.1/sl*1e-6}
.param tfall={0.15/6.4*1e-6}
.option method=gear reltol=1e-4

* supply: 1 Ohm source, ramps up in 100 ns so the operating point is reached from a real power-up
vsup vsup 0 pwl(0 0 100n {vdd})
rsup vsup vdd 1
* reference voltage into the real ladder (VL = vref*4/8, VH = vref*7/8), 100 Ohm buffered source
vvref vrefs 0 pwl(0 0 100n {vref})
rvref vrefs vref 100
xlad vref vh vl 0 ladder
* bias: the bench reference current into a cascoded NMOS diode; the IB sink is a quarter of it (1u/2u of 4u/2u),
* cascoded, with the cascode bias of trim_dac (rhigh into a diode), as the core sinks IBH
iiref vdd irefn {iref}
xmnr zr irefn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=2
xmnrc irefn ncd zr 0 sg13_lv_nmos w=2u l=2u ng=1 m=2
xmnh zh irefn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xmnhc ib ncd zh 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xrd1 vdd ncd 0 rhigh w=0.5u l=186u m=1 b=0
xmbd ncd ncd nds 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xrd2 nds 0 0 rhigh w=0.5u l=68u m=1 b=0
* ramp: holds 0.65 V, rises at sl to 0.75 V, then falls at 6.4 V/us to 0.60 V, through 1 kOhm into 3 pF
vramp rampsrc 0 pwl(0 0.65 {t0} 0.65 {t0+trise} 0.75 {t0+trise+tfall} 0.60)
rramp rampsrc ramp 1k
cramp ramp 0 3p

* the comparator's own supply, through a 0 V source that reads its current
vdut vdd vddc 0
xdut vddc 0 ramp vh ib set cmp_vh

* next stage: the SR latch; RST (cmp_vl's output in the circuit) is high until 0.7 us, then low
vrst rsts 0 pwl(0 0 100n {vdd} 0.7u {vdd} 0.71u 0)
rrst rsts rst 1k
xlat vdd 0 set rst ph phb dchg ramp_latch
cph ph 0 5f
cphb phb 0 5f
cdchg dchg 0 505f
cset set 0 5f

.control
* first run: 0.1 V/us, the trip level (the rise starts at 1.00 us and crosses 0.70 V 0.5 us later)
save v(ramp) v(vh) v(set) v(vdd)
tran 100p 2.2u
let half = v(vdd)/2
meas tran tsw when v(set)=half rise=1 from=0.99u
meas tran vrsw find v(ramp) at=tsw
meas tran vtsw find v(vh) at=tsw
let trip = vrsw-vtsw
let trip_mv = trip*1e3
set tripv = "$&trip"
set trip_mv_s = "$&trip_mv"
* second run at the bench's slope: the rise starts at 1.00 us and crosses 0.70 V 70 ns later at 0.71 V/us; the run
* ends at 1.3 us, after the fall at any slope down to 0.5 V/us
alterparam sl = $&slope_p
reset
save v(ramp) v(vh) v(set) v(ph) v(vdd) i(vdut) v(vrefs)
save @n.xdut.xmt1.nsg13_lv_nmos[vds] @n.xdut.xmt1.nsg13_lv_nmos[vdss]
save @n.xdut.xmt2.nsg13_lv_nmos[vds] @n.xdut.xmt2.nsg13_lv_nmos[vdss]
save @n.xdut.xmt3.nsg13_lv_nmos[vds] @n.xdut.xmt3.nsg13_lv_nmos[vdss]
tran 50p 1.3u
let vdiff = v(ramp)-v(vh)
let vdiffn = v(ramp)-v(vrefs)*7/8
let vdifft = v(ramp)-v(vh)-$tripv
let half = v(vdd)/2
meas tran tcross when vdiff=0 rise=1 from=0.99u
meas tran tcrossnom when vdiffn=0 rise=1 from=0.99u
meas tran tcrosstrip when vdifft=0 rise=1 from=0.99u
meas tran tset when v(set)=half rise=1 from=0.99u
meas tran iavg avg i(vdut) from=0.8u to=0.99u
let mt1 = @n.xdut.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xmt1.nsg13_lv_nmos[vdss]
let mt2 = @n.xdut.xmt2.nsg13_lv_nmos[vds] - @n.xdut.xmt2.nsg13_lv_nmos[vdss]
let mt3 = @n.xdut.xmt3.nsg13_lv_nmos[vds] - @n.xdut.xmt3.nsg13_lv_nmos[vdss]
meas tran vmt1 find mt1 at=0.99u
meas tran vmt2 find mt2 at=0.99u
meas tran vmt3 find mt3 at=0.99u
meas tran vset0 find v(set) at=0.99u
meas tran vhmin min v(vh) from=1u to=tcross
meas tran vhmax max v(vh) from=1u to=tcross
let td_int_ns = (tset-tcrosstrip)*1e9
let td_ns = (tset-tcross)*1e9
let td_vh_ns = (tset-tcrossnom)*1e9
let idd_ua = iavg*1e6
let vmargin_tail1_mv = vmt1*1e3
let vmargin_tail2_mv = vmt2*1e3
let vmargin_tail3_mv = vmt3*1e3
let dvh_mv = (vhmax-vhmin)*1e3
let set_rest_v = vset0
echo "trip_mv = $trip_mv_s"
echo "td_int_ns = $&td_int_ns"
echo "td_ns = $&td_ns"
echo "td_vh_ns = $&td_vh_ns"
echo "idd_ua = $&idd_ua"
echo "vmargin_tail1_mv = $&vmargin_tail1_mv"
echo "vmargin_tail2_mv = $&vmargin_tail2_mv"
echo "vmargin_tail3_mv = $&vmargin_tail3_mv"
echo "dvh_mv = $&dvh_mv"
echo "set_rest_v = $&set_rest_v"
.endc
.end
