rowramp ramp_core: switched charge and discharge with the ramp capacitor (open loop, steering by bench square waves)
* Step 1 (op, rhold = 1 Ohm): RAMP held at 0.40 V (VL), PH = 0: the charge current through vhold (the DC operating
* point also settles the DAC gate line). Step 2 (tran, rhold = 1 TOhm): PH/PHB square waves with 0.2 ns edges
* through 200 Ohm, 450 ns low (charging) and 50 ns high (discharging), RAMP starting from the held 0.40 V; slopes
* of the rise and the fall in the second period (RAMP 0.37..0.68 V), their ratio (= Idchg/Ichg), and the capacitance they imply.
.param code=16 rh=1
vdd VDD 0 {vdd}
iref VDD IREF {iref}
vhold hn 0 0.40
rhold RAMP hn {rh}
vph phs 0 PULSE(0 {vdd} 450n 0.2n 0.2n 49.8n 500n)
vphb phbs 0 PULSE({vdd} 0 450n 0.2n 0.2n 49.8n 500n)
rph phs PH 200
rphb phbs PHB 200
vt0 T0 0 {vdd*(code-2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
* the comparators' bias diodes
xbl IBL IBL VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
xbh IBH IBH VDD VDD sg13_lv_pmos w=4u l=1u ng=1 m=1
* next stage on RAMP: the PWM comparator gate (50 fF)
cload RAMP 0 50f
xcore VDD 0 IREF T4 T3 T2 T1 T0 PH PHB RAMP IBL IBH ramp_core
.ic v(RAMP)=0.40
.option method=gear reltol=1e-4
.control
op
let ichg_ua = i(vhold)*1e6
echo "ichg_ua = $&ichg_ua"
set ichg = $&ichg_ua
alterparam rh = 1e12
reset
save v(RAMP) v(PH) i(vdd)
tran 0.2n 1.0u
meas tran v_a find v(RAMP) at=0.55u
meas tran v_b find v(RAMP) at=0.90u
meas tran v_c find v(RAMP) at=0.96u
meas tran v_d find v(RAMP) at=0.99u
meas tran v_top find v(RAMP) at=0.95u
meas tran v_bot find v(RAMP) at=1.0u
let up_v_per_us = (v_b - v_a)/0.35
let dn_v_per_us = (v_c - v_d)/0.03
let ratio = dn_v_per_us/up_v_per_us
let c_pf = $ichg/up_v_per_us
meas tran idd_avg avg i(vdd) from=0.5u to=1.0u
let idd_ua = -idd_avg*1e6
echo "up_v_per_us = $&up_v_per_us"
echo "dn_v_per_us = $&dn_v_per_us"
echo "ratio = $&ratio"
echo "c_pf = $&c_pf"
echo "v_top = $&v_top"
echo "v_bot = $&v_bot"
echo "idd_ua = $&idd_ua"
.endc
.end
