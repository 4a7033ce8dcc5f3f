cmp_vl delay bench: RAMP falling through VL from the real ladder; RST drives the real SR latch
* A plain deck for sign-off (signoff sim CONFIG cmp_vl_delay): cells ladder, cmp_vl and ramp_latch, as in the macro.
* Sources: the supply ramps up in 100 ns through 1 Ohm; VREF is a buffered reference (100 Ohm) into the ladder,
*   whose VL tap (2 pF inside the ladder) feeds the comparator; IB is sunk by a copy of the core's bias leg
*   (cascoded NMOS mirror of the bench's reference current, a quarter of it, as trim_dac's MNL/MNLC);
*   RAMP falls at `slope` from a source through 1 kOhm into 3 pF (the ramp capacitor).
* Load: the real next stage, ramp_latch (its RST input), with the steering switches' gates (5 fF each) on PH and PHB
*   and the converter's clock (0.5 pF) on DCHG; SET is held low through 1 kOhm after a set pulse at 0.6 us
*   (Q high = discharging, as in the circuit before the VL crossing).
* Figures: td_ns (RAMP crossing the tap's own voltage -> RST rising through VDD/2, the comparator's own delay),
*   td_vl_ns (RAMP crossing vref*4/8 -> PH falling through VDD/2: the in-circuit delay that sets the undershoot,
*   latch and steering driver included, as the ramp bench's td_vl_ns), idd_ua (the comparator's own supply
*   current at rest, RAMP above VL, IB's 2.5 uA included), vmargin_tail1_mv..vmargin_tail3_mv (Vsd - Vdsat of the three tails
*   from the model's vds/vdss, at rest just before the crossing; rule: >= 50 mV), dvl_mv (the VL tap's largest
*   move during the crossing), rst_rest_v.
* slope is the ramp's fall rate in V/us (6.4 nominal at typ code 16; 8.5 at fast code 29).
.param slope=6.4
.param vlnom={vref*4/8}
.param t0=1.0u
.param tfall={0.3/slope*1e-6}
.option method=gear reltol=1e-4

* supply: 1 Ohm source, ramps up in 100 ns so the operating point is reached from a real power-up
vsup vsup 0 pwl(0 0 100n {vdd})
rsup vsup vdd 1
* reference voltage into the real ladder (VL = vref*4/8, VH = vref*7/8), 100 Ohm buffered source
vvref vrefs 0 pwl(0 0 100n {vref})
rvref vrefs vref 100
xlad vref vh vl 0 ladder
* bias: the bench reference current into a cascoded NMOS diode; the IB sink is a quarter of it (1u/2u of 4u/2u),
* cascoded, with the cascode bias of trim_dac (rhigh into a diode), as the core sinks IBL
iiref vdd irefn {iref}
xmnr zr irefn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=2
xmnrc irefn ncd zr 0 sg13_lv_nmos w=2u l=2u ng=1 m=2
xmnl zl irefn 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xmnlc ib ncd zl 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xrd1 vdd ncd 0 rhigh w=0.5u l=186u m=1 b=0
xmbd ncd ncd nds 0 sg13_lv_nmos w=0.5u l=1u ng=1 m=1
xrd2 nds 0 0 rhigh w=0.5u l=68u m=1 b=0
* ramp: holds 0.60 V, then falls at slope to 0.30 V, through 1 kOhm into the 3 pF ramp capacitor
vramp rampsrc 0 pwl(0 0.60 {t0} 0.60 {t0+tfall} 0.30)
rramp rampsrc ramp 1k
cramp ramp 0 3p

* the comparator's own supply, through a 0 V source that reads its current
vdut vdd vddc 0
xdut vddc 0 ramp vl ib rst cmp_vl

* next stage: the SR latch; SET (cmp_vh's output in the circuit) pulses high at 0.6 us, then stays low
vset sets 0 pwl(0 0 0.6u 0 0.61u {vdd} 0.7u {vdd} 0.71u 0)
rset sets set 1k
xlat vdd 0 set rst ph phb dchg ramp_latch
cph ph 0 5f
cphb phb 0 5f
cdchg dchg 0 505f
crst rst 0 5f

.control
* times are fixed here (t0 = 1 us; a .control block cannot read .params): the fall starts at 1.00 us
save v(ramp) v(vl) v(rst) v(ph) v(vdd) i(vdut) v(vrefs)
save @n.xdut.xmt1.nsg13_lv_pmos[vds] @n.xdut.xmt1.nsg13_lv_pmos[vdss]
save @n.xdut.xmt2.nsg13_lv_pmos[vds] @n.xdut.xmt2.nsg13_lv_pmos[vdss]
save @n.xdut.xmt3.nsg13_lv_pmos[vds] @n.xdut.xmt3.nsg13_lv_pmos[vdss]
tran 20p 1.1u
let vdiff = v(ramp)-v(vl)
let vdiffn = v(ramp)-v(vrefs)/2
let half = v(vdd)/2
meas tran tcross when vdiff=0 fall=1 from=0.99u
meas tran tcrossnom when vdiffn=0 fall=1 from=0.99u
meas tran trst when v(rst)=half rise=1 from=0.99u
meas tran tph when v(ph)=half fall=1 from=0.99u
meas tran iavg avg i(vdut) from=0.8u to=0.99u
let mt1 = abs(@n.xdut.xmt1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmt1.nsg13_lv_pmos[vdss])
let mt2 = abs(@n.xdut.xmt2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmt2.nsg13_lv_pmos[vdss])
let mt3 = abs(@n.xdut.xmt3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmt3.nsg13_lv_pmos[vdss])
meas tran vmt1 find mt1 at=0.99u
meas tran vmt2 find mt2 at=0.99u
meas tran vmt3 find mt3 at=0.99u
meas tran vrst0 find v(rst) at=0.99u
meas tran vlmin min v(vl) from=1u to=1.1u
meas tran vlmax max v(vl) from=1u to=1.1u
let td_ns = (trst-tcross)*1e9
let td_vl_ns = (tph-tcrossnom)*1e9
let idd_ua = iavg*1e6
let vmargin_tail1_mv = vmt1*1e3
let vmargin_tail2_mv = vmt2*1e3
let vmargin_tail3_mv = vmt3*1e3
let dvl_mv = (vlmax-vlmin)*1e3
let rst_rest_v = vrst0
echo "td_ns = $&td_ns"
echo "td_vl_ns = $&td_vl_ns"
echo "idd_ua = $&idd_ua"
echo "vmargin_tail1_mv = $&vmargin_tail1_mv"
echo "vmargin_tail2_mv = $&vmargin_tail2_mv"
echo "vmargin_tail3_mv = $&vmargin_tail3_mv"
echo "dvl_mv = $&dvl_mv"
echo "rst_rest_v = $&rst_rest_v"
.endc
.end
