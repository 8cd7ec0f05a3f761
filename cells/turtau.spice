* turtau: AC-coupled biopotential input stage
.subckt turtau vdd vss inp inn vcm out ib sel1 sel0
Xbias vdd vss sel1 sel0 vref bias_core
Xamp vdd vss inp inn vcm out out ib vref amp_core
.ends turtau
