cmp_vh offset bench: RAMP rising slowly (0.1 V/us) through VH from the real ladder; SET drives the real SR latch
* Fixture as in cmp_vh_delay.sp (real ladder, a copy of the core's bias leg, the real latch as load); only the
* ramp differs: it holds vref*7/8 - 20 mV until 1 us, then rises at 0.1 V/us to vref*7/8 + 20 mV (at 1.4 us).
* Figures: offset_mv (RAMP at SET rising through VDD/2 minus the tap's own voltage: the input-referred trip
*   level; positive when SET rises with RAMP above the tap: a late trip, which adds to the overshoot), offset_nom_mv (the same against vref*7/8, tap kick included). At 0.1 V/us each ns
*   of delay adds 0.1 mV, so a 5 ns comparator reads 0.5 mV high here; mismatch runs (--samples) give the random part.
.param vhnom={vref*7/8}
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
* ramp: holds vhnom-20 mV until 1 us, then rises at 0.1 V/us to vhnom+20 mV (at 1.4 us), through 1 kOhm into 3 pF
vramp rampsrc 0 pwl(0 {vhnom-0.02} 1u {vhnom-0.02} 1.4u {vhnom+0.02})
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
save v(ramp) v(vh) v(set) v(vdd) v(vrefs)
tran 100p 1.45u
let half = v(vdd)/2
meas tran tsw when v(set)=half rise=1 from=0.99u
meas tran vr find v(ramp) at=tsw
meas tran vt find v(vh) at=tsw
meas tran vn find v(vrefs) at=tsw
let offset_mv = (vr-vt)*1e3
let offset_nom_mv = (vr-vn*7/8)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_nom_mv = $&offset_nom_mv"
.endc
.end
