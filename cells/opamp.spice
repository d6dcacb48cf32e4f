* opamp
.subckt opamp vdd vss
.ends opamp
