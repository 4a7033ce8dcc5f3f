* The cells of bench drift
* ramp_core, extracted by the project
.subckt ramp_core VDD VSS
.ends ramp_core
