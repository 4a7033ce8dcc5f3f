rowramp ramp_core: power-up settling of the charge current (the DAC gate line)
* VDD ramps 0 -> vdd in 100 ns; IREF (bench current source from VDD) ramps with it. RAMP held at 0.55 V by a
* bench source, PH = 0, PHB = VDD (charging): i(vhold) is the charge current. Prints the time from the end of the
* supply ramp until it stays within 1% and within 0.05% of its value at 10 us.
.param code=16
vdd VDD 0 PWL(0 0 100n {vdd})
iref VDD IREF PWL(0 0 100n {iref})
vhold RAMP 0 0.55
vph PH 0 0
rphb VDD PHB 200
vt0 T0 0 {vdd*(code-2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbl IBL IBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
xbh IBH IBH VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
xcore VDD 0 IREF T4 T3 T2 T1 T0 PH PHB RAMP IBL IBH ramp_core
.option method=gear reltol=1e-4
.control
save i(vhold) v(xcore.xdac.pg)
tran 1n 10u uic
meas tran ifin find i(vhold) at=10u
let err = abs(i(vhold)/ifin - 1)
meas tran t1 when err=0.01 cross=last
meas tran t05 when err=0.0005 cross=last
let settle_1pct_ns = (t1 - 100n)*1e9
let settle_005pct_ns = (t05 - 100n)*1e9
let ichg_ua = ifin*1e6
echo "ichg_ua = $&ichg_ua"
echo "settle_1pct_ns = $&settle_1pct_ns"
echo "settle_005pct_ns = $&settle_005pct_ns"
.endc
.end
