cmp_vh delay bench: RAMP rising through the VH tap; SET loaded by the SR latch's NOR input
* Figures: td_ns (RAMP crossing the tap's own voltage -> SET rising through VDD/2),
* td_vh_ns (RAMP crossing vref*7/8 -> SET at VDD/2), idd_ua (supply current at rest, RAMP below VH, IB's
* 10 uA included), vds_tail_mv / vgs_pair_mv / vds_tail2_mv (first and second preamp tails' headroom,
* at rest just before the crossing), vsat_tail1_mv / vsat_tail3_mv (Vds - Vdsat of the stage-1 and mirror-stage
* tails at rest, from the model's vdss), dvh_mv (the tap's largest move during the rise), set_rest_v.
* slope is the ramp's rise rate in V/us (0.71 nominal; 0.95 at fast code 29).
.param slope=0.71
.param vhnom={vref*7/8}
.param t0=1.0u
.param trise={0.1/slope*1e-6}
.option method=gear reltol=1e-4

* supply: ramps up in 100 ns so the operating point is reached from a real power-up
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
* VH tap as the ladder presents it: vref*7/8 behind 40 kOhm, decoupled by 2 pF
vtap vtapsrc 0 {vhnom}
rtap vtapsrc vh 40k
ctap vh 0 2p
* ramp source: holds 0.65 V, then rises through 0.70 V at slope (0.65 -> 0.75 V), driven through 1 kOhm
vramp rampsrc 0 pwl(0 0.65 {t0} 0.65 {t0+trise} 0.75)
rramp rampsrc ramp 1k
* bias: the core sinks iref from IB
iib ib 0 {iref}

xdut vdd vss ramp vh ib set cmp_vh

* load: the SR latch's NOR input (nmos 0.5u, pmos 2u, l=0.13u) plus 5 fF of wire
xln nl set 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xlp nl set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
cl set 0 5f
cnl nl 0 2f

.control
* times are fixed here (t0 = 1 us; a .control block cannot read .params): the rise starts at 1.00 us
* and crosses 0.70 V 70 ns later at 0.71 V/us; the run ends 120 ns after the start of the rise
save v(ramp) v(vh) v(set) v(vdd) i(vdd) v(xdut.s1) v(xdut.s2) v(vtapsrc)
save @n.xdut.xmt1.nsg13_lv_nmos[vds] @n.xdut.xmt1.nsg13_lv_nmos[vdss] @n.xdut.xmt3.nsg13_lv_nmos[vds] @n.xdut.xmt3.nsg13_lv_nmos[vdss]
tran 50p 1.12u
let vdiff = v(ramp)-v(vh)
let vdiffn = v(ramp)-v(vtapsrc)
let half = v(vdd)/2
meas tran tcross when vdiff=0 rise=1 from=0.99u
meas tran tcrossnom when vdiffn=0 rise=1 from=0.99u
meas tran tset when v(set)=half rise=1 from=0.99u
let td_ns = (tset-tcross)*1e9
let td_vh_ns = (tset-tcrossnom)*1e9
meas tran iavg avg i(vdd) from=0.7u to=0.99u
let idd_ua = -iavg*1e6
meas tran vs1 find v(xdut.s1) at=0.99u
meas tran vs2 find v(xdut.s2) at=0.99u
meas tran vtap find v(vh) at=0.99u
meas tran vset0 find v(set) at=0.99u
let set_rest_v = vset0
let vds_tail_mv = vs1*1e3
let vgs_pair_mv = (vtap-vs1)*1e3
let vds_tail2_mv = vs2*1e3
let m1 = @n.xdut.xmt1.nsg13_lv_nmos[vds] - @n.xdut.xmt1.nsg13_lv_nmos[vdss]
let m3 = @n.xdut.xmt3.nsg13_lv_nmos[vds] - @n.xdut.xmt3.nsg13_lv_nmos[vdss]
meas tran vsat1 find m1 at=0.99u
meas tran vsat3 find m3 at=0.99u
let vsat_tail1_mv = vsat1*1e3
let vsat_tail3_mv = vsat3*1e3
meas tran vhmin min v(vh) from=1u to=1.12u
meas tran vhmax max v(vh) from=1u to=1.12u
let dvh_mv = (vhmax-vhmin)*1e3
echo "td_ns = $&td_ns"
echo "td_vh_ns = $&td_vh_ns"
echo "idd_ua = $&idd_ua"
echo "vds_tail_mv = $&vds_tail_mv"
echo "vgs_pair_mv = $&vgs_pair_mv"
echo "vds_tail2_mv = $&vds_tail2_mv"
echo "vsat_tail1_mv = $&vsat_tail1_mv"
echo "vsat_tail3_mv = $&vsat_tail3_mv"
echo "dvh_mv = $&dvh_mv"
echo "set_rest_v = $&set_rest_v"
.endc
.end
