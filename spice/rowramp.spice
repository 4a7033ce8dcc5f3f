* rowramp: the macro, composed of its leaf cells (xschem: ladder, ramp_core, cmp_vl, cmp_vh, ramp_latch).
* Ports as in doc/datasheet: supplies, bench reference voltage and current, the 5-bit trim (TRIM4 = MSB),
* the ramp and the discharge flag (the converter's clock).
.subckt rowramp VDD VSS VREF IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RAMP DCHG
* VL = VREF*4/8 and VH = VREF*7/8, each tap decoupled by 2 pF inside the ladder
xlad  VREF VH VL VSS ladder
* trim DAC on IREF, switched charge (Ichg) and discharge (9*Ichg) mirrors, 3.0 pF ramp capacitor;
* IBL and IBH sink the comparators' bias currents (2.5 uA each, mirrors of IREF)
xcore VDD VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PH PHB RAMP IBL IBH ramp_core
* RST high while RAMP < VL (fast, PMOS input pair); SET high while RAMP > VH (slow, NMOS input pair)
xcvl  VDD VSS RAMP VL IBL RST cmp_vl
xcvh  VDD VSS RAMP VH IBH SET cmp_vh
* SR latch: PH/PHB steer the currents, DCHG is its own buffered copy of the state
xlat  VDD VSS SET RST PH PHB DCHG ramp_latch
* estimated wire loads of the routing between the blocks (schematic only; a drawn block brings its own)
cw_ramp RAMP VSS 20f
cw_vl   VL   VSS 5f
cw_vh   VH   VSS 5f
cw_rst  RST  VSS 5f
cw_set  SET  VSS 5f
cw_ph   PH   VSS 10f
cw_phb  PHB  VSS 10f
cw_ibl  IBL  VSS 5f
cw_ibh  IBH  VSS 5f
.ends rowramp
