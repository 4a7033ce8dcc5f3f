cmp_vl offset bench: RAMP falling slowly (0.1 V/us) through the VL tap; the tap minus the trip point, in mV
* Figures: offset_mv (RAMP at RST rising through VDD/2, minus the tap's own voltage at that instant),
* offset_nom_mv (the same against vref*4/8). At 0.1 V/us each ns of delay adds 0.1 mV, so a 5 ns
* comparator reads about 0.5 mV high here; mismatch runs (--samples) give the random part.
.param vlnom={vref*4/8}
.option method=gear reltol=1e-4

* supply: ramps up in 100 ns so the operating point is reached from a real power-up
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
* VL tap as the ladder presents it: vref*4/8 behind 40 kOhm, decoupled by 2 pF
vtap vtapsrc 0 {vlnom}
rtap vtapsrc vl 40k
ctap vl 0 2p
* ramp: holds vlnom+20 mV until 1 us, then falls at 0.1 V/us to vlnom-20 mV (at 1.4 us), through 1 kOhm
vramp rampsrc 0 pwl(0 {vlnom+0.02} 1u {vlnom+0.02} 1.4u {vlnom-0.02})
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
save v(ramp) v(vl) v(rst) v(vdd) v(vtapsrc)
tran 100p 1.45u
let half = v(vdd)/2
meas tran tset when v(rst)=half rise=1 from=0.99u
meas tran vr find v(ramp) at=tset
meas tran vt find v(vl) at=tset
meas tran vn find v(vtapsrc) at=tset
let offset_mv = (vt-vr)*1e3
let offset_nom_mv = (vn-vr)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_nom_mv = $&offset_nom_mv"
.endc
.end
