* turtau: AC-coupled biopotential input stage
.subckt turtau vdd vss inp inn vcm out ib sel1 sel0
Xbias vdd vss sel1 sel0 vref bias_core
Xpr vdd vss vref vcm ota_p out ota_n pr_block
Xamp vdd vss inp inn vcm out out ib ota_p ota_n amp_core
.ends turtau
