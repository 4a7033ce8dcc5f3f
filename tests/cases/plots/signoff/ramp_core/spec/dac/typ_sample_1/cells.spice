* The cells of bench dac
* ramp_core, extracted by the project
.subckt ramp_core VDD VSS
.ends ramp_core
