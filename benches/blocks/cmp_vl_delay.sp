cmp_vl delay bench: RAMP falling through the VL tap; RST loaded by the SR latch's NOR input
* Figures: td_ns (RAMP crossing the tap's own voltage -> RST rising through VDD/2),
* td_vl_ns (RAMP crossing vref*4/8 -> RST at VDD/2), idd_ua (supply current at rest, RAMP above VL, IB's
* 10 uA included), vsd_tail_mv / vsg_pair_mv / vsd_tail2_mv (first and second preamp tails' headroom,
* at rest just before the crossing), vdsat_tail_mv (the stage-1 tail's saturation voltage from the model, vdss),
* vmargin_tail_mv (vsd_tail_mv minus vdsat_tail_mv), dvl_mv (the tap's largest move during the crossing).
* slope is the ramp's fall rate in V/us (6.4 nominal; 8.5 at fast code 29).
.param slope=6.4
.param vlnom={vref*4/8}
.param t0=1.0u
.param tfall={0.25/slope*1e-6}
.option method=gear reltol=1e-4

* supply: ramps up in 100 ns so the operating point is reached from a real power-up
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
* VL tap as the ladder presents it: vref*4/8 behind 40 kOhm, decoupled by 2 pF
vtap vtapsrc 0 {vlnom}
rtap vtapsrc vl 40k
ctap vl 0 2p
* ramp source: holds 0.55 V, then falls through 0.40 V at slope, driven through 1 kOhm
vramp rampsrc 0 pwl(0 0.55 {t0} 0.55 {t0+tfall} 0.30)
rramp rampsrc ramp 1k
* bias: the core sinks iref from IB
iib ib 0 {iref}

xdut vdd vss ramp vl ib rst cmp_vl

* load: the SR latch's NOR input (nmos 0.5u, pmos 2u, l=0.13u) plus 5 fF of wire
xln nl rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp nl rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
cl rst 0 5f
cnl nl 0 2f

.control
* times are fixed here (t0 = 1 us; a .control block cannot read .params): the fall starts at 1.00 us
save v(ramp) v(vl) v(rst) v(vdd) i(vdd) v(xdut.s1) v(xdut.s2) v(vtapsrc) @n.xdut.xmt1.nsg13_lv_pmos[vdss]
tran 20p 1.1u
let vdiff = v(ramp)-v(vl)
let vdiffn = v(ramp)-v(vtapsrc)
let half = v(vdd)/2
meas tran tcross when vdiff=0 fall=1 from=0.99u
meas tran tcrossnom when vdiffn=0 fall=1 from=0.99u
meas tran trst when v(rst)=half rise=1 from=0.99u
let td_ns = (trst-tcross)*1e9
let td_vl_ns = (trst-tcrossnom)*1e9
meas tran iavg avg i(vdd) from=0.7u to=0.99u
let idd_ua = -iavg*1e6
meas tran vs1 find v(xdut.s1) at=0.99u
meas tran vs2 find v(xdut.s2) at=0.99u
meas tran vtap find v(vl) at=0.99u
meas tran vdmax find v(vdd) at=0.99u
meas tran vrst0 find v(rst) at=0.99u
meas tran vdss1 find @n.xdut.xmt1.nsg13_lv_pmos[vdss] at=0.99u
let vdsat_tail_mv = abs(vdss1)*1e3
let rst_rest_v = vrst0
let vsd_tail_mv = (vdmax-vs1)*1e3
let vsg_pair_mv = (vs1-vtap)*1e3
let vsd_tail2_mv = (vdmax-vs2)*1e3
meas tran vlmin min v(vl) from=1u to=1.1u
meas tran vlmax max v(vl) from=1u to=1.1u
let dvl_mv = (vlmax-vlmin)*1e3
echo "td_ns = $&td_ns"
echo "td_vl_ns = $&td_vl_ns"
echo "idd_ua = $&idd_ua"
echo "vsd_tail_mv = $&vsd_tail_mv"
echo "vsg_pair_mv = $&vsg_pair_mv"
echo "vsd_tail2_mv = $&vsd_tail2_mv"
let vmargin_tail_mv = vsd_tail_mv - vdsat_tail_mv
echo "vdsat_tail_mv = $&vdsat_tail_mv"
echo "vmargin_tail_mv = $&vmargin_tail_mv"
echo "dvl_mv = $&dvl_mv"
echo "rst_rest_v = $&rst_rest_v"
.endc
.end
