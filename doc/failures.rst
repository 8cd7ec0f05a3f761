Design failures
===============

Each failure met while building the first transistor cut, with its cause and the fix that is now
in the design. Figures are from schematic runs in ngspice with the kit's models.

Pseudo-resistor and floating reference
--------------------------------------

Followers died at fs_hot with 1 um pseudo-resistor units
   With L = 1 um the unit's leakage and short-channel threshold pulled vref down to 0.17 V at
   fs_hot, ND1 left saturation and V_leak reached 847 mV. The unit is now 0.42/1.5 um, which keeps
   vref at 0.22 V or more at fs_hot in the quarter setting.

More segments made V_leak worse
   Each extra well adds its perimeter leakage, so at ff_hot in the quarter setting N = 5 gave
   416 mV and N = 9 gave 776 mV or lost the followers. N = 3 gives 173 mV.

Hot quarter setting starved by the groups' inner junctions
   At 70 C the p+ junctions of a group's inner nodes conduct 0.7 to 1.6 pS each into their own
   well, more than the channel at the quarter setting. Long units (L = 4 um) gave a full over
   quarter ratio of 1.88 at ff_hot. Single strips with uncontacted 0.21 um inner diffusions and
   L = 1.5 um bring it to 2.04.

Tuning span missed at fs_hot with nine-unit groups
   With the whole IP (real source and mirror) the full over quarter corner ratio was 1.994 at
   fs_hot, under the specification's 2.0, and 2.05 at ff_hot. The well leakage and the inner
   junctions lower the quarter setting's resistance when hot. Groups of seven units shrink every
   well and drop two inner junctions a group, and lower R by 22%, so the leakage drop falls too.
   The ratio is now 2.28 at fs_hot and 2.35 at ff_hot, and fc at tt rose from 1.24 to 1.60 Hz.

nfet_01v8 at 0.42/20 um fails at ss
   The ss model bin reports a negative Pclm for W = 0.42 um at L = 20 um and the run aborts. The
   followers and the source's NMOS units use 0.5/20 um.

OTA
---

Input pair in triode at fs_hot
   With L = 1 um and the body at the tail, the pfet_01v8_lvt pair's source-drain voltage fell to
   0.01 V at fs_hot with the inputs at 0.6 V, and the gain dropped to 43.7 dB. The pair now has
   L = 2.5 um and its body at vdd, which raises V_SG and leaves 0.11 V across it.

NMOS mirror output resistance collapses with width
   The kit's nfet_01v8 at L = 20 um has an Early voltage near 30 V at W = 1 um against 140 V at
   0.42 um. The mirrors are stacks of seven 4.5/20 um units (about 110 V), which kept 65 dB of
   gain without losing headroom at fs_hot.

Self-biased current source
--------------------------

Weak-inversion pair far from ln 9
   At 20 pA a unit the P7-P8 pair gave 3.3 phi_t rather than the ln(1 + 2 S7/S8) = 2.2 phi_t of
   the reference design, because the kit's pfet_01v8 has a second subthreshold slope below about
   1 nA per square. P7 and P8 are now 32 and 8 parallel units (about 0.6 pA a unit), which gives
   2.6 to 2.9 phi_t, and P5-P6 were sized with the simulated voltage.

Operating point on the stopped state at fs_hot
   A start-up made of a capacitor alone let the fs_hot operating point land on a stopped source at
   0.8 pA, held up by P7's junction leakage. The injector is now driven by a sense node that a
   PMOS copy of the source pulls up, so it also acts at DC.

Start-up fault not caught by a failed measurement
   With the injector tied off, the first start-up measurement stopped with an error when the
   source never reached its operating-point current, which the sign-off counts as no value rather
   than a failing row. An unsettled run now reports the run's length as its start-up time, so the
   row fails with a figure.

Source restarted by leakage at 70 C
   With the injector tied off, the NMOS bank's off current restarted the source in about 0.25 s
   at 70 C, which hides a broken start-up. Every NMOS of the bank is two series units, and P3C
   holds P3's drain near 0.8 V against its gate-induced drain leakage. The source still restarts
   by itself after 0.66 s at ff_hot and about 1 s at fs_hot.

Tools
-----

pw2dn from the combined library passes no current
   The combined library's ``sky130_fd_pr__model__parasitic__diode_pw2dn`` subcircuit gave zero
   current at every bias, forward too. The well diodes use the models in the kit's
   ``libs.tech/ngspice/parasitics`` folder with bare D lines. The sign-off command turns a bare D
   line in a listed cell into a call of the combined library's subcircuit, so ``pr_wells`` is
   included by the benches as a level above the core, not listed as a cell.

gm/ID method of the sheet specific current
   Taking I_S where gm/ID falls to 2/3 of its weak-inversion peak gave I_SH = 0.215 nA at tt and
   a 50 times spread across corners, because the peak belongs to the second subthreshold slope.
   The project takes I_SH from the strong-inversion slope of sqrt(ID) instead (36.5 nA at tt).

Testbenches
-----------

Start-up timed on the injector's kick
   The first start-up figure was the start of the last stretch above half the operating-point
   current, which the injector's overshoot (120 to 310 nA at 16 to 26 us) crossed at once, so it
   read 0.010 ms while the source needed 10 to 14 ms to settle. A 1 s run that judged only its last
   tenth would also have passed a source settling at 900 ms. The figure is now the time after which
   the current stays within 10% of the operating-point value, from a 300 ms run.

Chain noise understated by the kit
   The kit's channel noise at V_DS = 0 gave a chain 7.8% of 4kT/R, so the noise bench read
   4.99 uVrms where 5.43 uVrms is right. The bench now measures each chain's admittance in place
   and adds 4kT Re(Y_bb) through the measured transfer.

Admittance of a chain is not passive at high frequency
   Taking 4kT Re(Y_bb) at every frequency failed above about 500 Hz, where Re(Y_bb) turned
   negative, because the followers drive the gates from the middle nodes and the gate capacitance
   is bootstrapped. The conductance is now taken at the bottom of the sweep, where the chain is its
   channels' conductance.
