* ota: symmetrical OTA, pfet_01v8_lvt input pair, 1:2 NMOS mirrors, 250 nA tail
.subckt ota vdd vss inp inn out ib

* tail mirror 1:1 from ib, 4 units of pfet_01v8 W=4 L=20 a side
* Four units at 62.5 nA each bring vdsat from 0.17 V to 0.09 V, so the tail stays saturated
* with vcm at 0.58 vdd (0.94 V) at ss_cold. W stays at 4 to keep the mirror's model bin.
XPREF0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREF1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREF2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPREF3 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPTAIL0 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTAIL1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTAIL2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTAIL3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 10 lvt units W=10.8 L=2.5 a side: 270 um^2 for 1/f, gm/ID 22 at tt and 20 at ff_hot
* Body is at vdd, not at tail. The body effect and L=2.5 raise VSG so that the pair stays
* saturated above the NMOS diodes with the inputs at 0.6 V at fs_hot.
XPP0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP2 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP3 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP4 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP5 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP6 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP7 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP8 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPP9 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18

XPN0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN1 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN3 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN4 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN5 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN6 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN8 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
XPN9 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=2.5 ad=3.132 as=3.132 pd=22.18 ps=22.18

* NMOS mirrors, each unit a stack of 7 nfet_01v8 W=4.5 L=20: VA 110 V for gain above 65 dB,
* VGS 0.73 V under the pair's drains, 630 um^2 for 1/f
* The kit's nfet_01v8 loses output resistance as W grows (W=1 L=20 gives about 30 V), so
* we lengthen the stack instead of widening the unit.

* diode on dp
XNDP_0 dp dp ndp_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDP_1 ndp_1 dp ndp_2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDP_2 ndp_2 dp ndp_3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDP_3 ndp_3 dp ndp_4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDP_4 ndp_4 dp ndp_5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDP_5 ndp_5 dp ndp_6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDP_6 ndp_6 dp vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

* out sink, 2 units from dp
XNOA_0 out dp noa_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOA_1 noa_1 dp noa_2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOA_2 noa_2 dp noa_3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOA_3 noa_3 dp noa_4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOA_4 noa_4 dp noa_5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOA_5 noa_5 dp noa_6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOA_6 noa_6 dp vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

XNOB_0 out dp nob_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOB_1 nob_1 dp nob_2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOB_2 nob_2 dp nob_3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOB_3 nob_3 dp nob_4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOB_4 nob_4 dp nob_5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOB_5 nob_5 dp nob_6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNOB_6 nob_6 dp vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

* diode on dn
XNDN_0 dn dn ndn_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDN_1 ndn_1 dn ndn_2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDN_2 ndn_2 dn ndn_3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDN_3 ndn_3 dn ndn_4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDN_4 ndn_4 dn ndn_5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDN_5 ndn_5 dn ndn_6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNDN_6 ndn_6 dn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

* pm sink, 2 units from dn
XNMA_0 pm dn nma_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMA_1 nma_1 dn nma_2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMA_2 nma_2 dn nma_3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMA_3 nma_3 dn nma_4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMA_4 nma_4 dn nma_5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMA_5 nma_5 dn nma_6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMA_6 nma_6 dn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

XNMB_0 pm dn nmb_1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMB_1 nmb_1 dn nmb_2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMB_2 nmb_2 dn nmb_3 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMB_3 nmb_3 dn nmb_4 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMB_4 nmb_4 dn nmb_5 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMB_5 nmb_5 dn nmb_6 vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XNMB_6 nmb_6 dn vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=20 ad=1.305 as=1.305 pd=9.58 ps=9.58

* PMOS mirror 1:1, 4 units a side, each a stack of 3 pfet_01v8 W=4 L=20: VA 750 V,
* top vdsat 0.1 V for out at 1.35 V on 1.62 V, L=60 for 1/f
* Units of 5 um and wider fall in a model bin with far less output resistance, so W stays at 4.

* diode on pm
XPMA_0 pm pm pma_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMA_1 pma_1 pm pma_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMA_2 pma_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPMB_0 pm pm pmb_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMB_1 pmb_1 pm pmb_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMB_2 pmb_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPMC_0 pm pm pmc_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMC_1 pmc_1 pm pmc_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMC_2 pmc_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPMD_0 pm pm pmd_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMD_1 pmd_1 pm pmd_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPMD_2 pmd_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* out source
XPOA_0 out pm poa_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOA_1 poa_1 pm poa_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOA_2 poa_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPOB_0 out pm pob_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOB_1 pob_1 pm pob_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOB_2 pob_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPOC_0 out pm poc_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOC_1 poc_1 pm poc_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOC_2 poc_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

XPOD_0 out pm pod_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOD_1 pod_1 pm pod_2 vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOD_2 pod_2 pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota
