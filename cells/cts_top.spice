* Over-temperature trip macro, analog top
.subckt cts_top VDDA VDD VSS CLK CODE0 CODE1 CODE2 CODE3 HOTR
xbias VDDA VSS PBIAS cts_bias
xcore VDDA VSS PBIAS VB VN VP CODE0 CODE1 CODE2 CODE3 cts_core
xsample VDDA VSS CLK PBIAS VB VCMP VHOLD cts_sample
xoutput VDDA VDD VSS PBIAS VP VCMP VHOLD HOTR cts_output
.ends cts_top
