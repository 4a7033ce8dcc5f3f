cmp_vl offset bench: RAMP falling slowly (0.1 V/us) through VL from the real ladder; RST drives the real SR latch
* Fixture as in cmp_vl_delay.sp (real ladder, a copy of the core's bias leg, the real latch as load); only the
* ramp differs: it holds vref*4/8 + 20 mV until 1 us, then falls at 0.1 V/us to vref*4/8 - 20 mV (at 1.4 us).
* Figures: offset_mv (the tap's own voltage minus RAMP at RST rising through VDD/2: the input-referred trip
*   level; positive when RST rises with RAMP below the tap: a late trip, which adds to the undershoot), offset_nom_mv (the same against vref*4/8, tap kick included). At 0.1 V/us each ns
*   of delay adds 0.1 mV, so a 3 ns comparator reads 0.3 mV high here; mismatch runs (--samples) give the random part.
.param vlnom={vref*4/8}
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
* ramp: holds vlnom+20 mV until 1 us, then falls at 0.1 V/us to vlnom-20 mV (at 1.4 us), through 1 kOhm into 3 pF
vramp rampsrc 0 pwl(0 {vlnom+0.02} 1u {vlnom+0.02} 1.4u {vlnom-0.02})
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
save v(ramp) v(vl) v(rst) v(vdd) v(vrefs)
tran 100p 1.45u
let half = v(vdd)/2
meas tran tsw when v(rst)=half rise=1 from=0.99u
meas tran vr find v(ramp) at=tsw
meas tran vt find v(vl) at=tsw
meas tran vn find v(vrefs) at=tsw
let offset_mv = (vt-vr)*1e3
let offset_nom_mv = (vn/2-vr)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_nom_mv = $&offset_nom_mv"
.endc
.end
