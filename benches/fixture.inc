* turtau in its bench: electrodes, vcm reference, setting pins, OTA bias sink and load
* The deck gives vdd, the electrode sources sp and sn, and the device xdut.
.include cells/tune_decode.spice
.include cells/pr_wells.spice
.include cells/pr_block.spice
.include cells/bias_core.spice
.include cells/amp_core.spice
.include cells/turtau.spice

* skin electrodes, 51 kOhm || 47 nF each
rep sp ep 51k
cep sp ep 47n
ren sn en 51k
cen sn en 47n

* vcm at 0.58 vdd through its source resistance, the middle of out's swing window at every corner
vvcm vcm_source 0 dc {0.58 * vdd}
rvcm vcm_source vcm 10k

* setting pins through a source resistance (00 full, 01 half, 10 third, 11 quarter)
vsel1 sel1_source 0 dc 0
vsel0 sel0_source 0 dc 0
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k

* OTA reference current, sunk by the bench
iota ib 0 dc 250n

cload out 0 5p
