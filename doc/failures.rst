Design failures
===============

Each failure met while building the design, with its cause and the fix that is now in it, or the
attempts made where the failure is still open. Figures are from ngspice runs with the kit's models,
on the schematic unless the extracted core is named.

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

Drawn core
----------

Dummy transistor at the middle end of a strip leaked when hot
   The first drawing closed both ends of every strip with a shorted dummy transistor. At the middle
   end its stub of p+ diffusion sits on node m, and at 70 C that junction leaks across its group.
   With the extracted core at ff_hot the full-setting fc rose to 2.72 Hz against 2.34 Hz on the
   schematic, and the tuning ratio fell to 2.21. The middle end now has a dummy poly line beside the
   diffusion, and only the outer end, whose terminals are all at the well node, keeps a dummy
   transistor.

Butted taps against the kit's rules
   The butted n+ taps that tie each well to its strip's outer contact failed three rules on the way:
   licon spacing to the stub's contact, Magic's 0.3 um from a butted tap to the nearest gate, and
   the butted-junction rule for one tap spanning two strips. The tap is now 0.35 um long with its
   contact 0.06 um from its outer edge, the stubs are 0.30 um, and every strip has its own tap.

Dummies not dropped by LVS
   netgen drops a dummy only when its gate, source and drain are one net. Each dummy gate is now
   contacted to its own diffusion rather than to the gate comb.

Input range at the hot corners
------------------------------

With three segments of seven-unit groups the 5 mV tone at 5 Hz (4 mV at 1.62 V) missed both swing
rows at ff_hot and fs_hot (extracted core). Figures are shift in uV and gain error in dB.

1. vcm swept at fixed values: at tt 0.95, 1.05 and 1.15 V gave -62.5, -59.7 and -56.3 uV, and at
   sf_cold 1.05 to 1.25 V cut the shift from -388 to about -50 uV, but at ff_hot 1.05 and 1.15 V
   left it at about -220 uV and -0.44 dB.
2. vcm at 0.58 vdd with a four-unit OTA tail: met at tt, ss_cold and sf_cold, with ff_hot at
   -255 uV and -0.45 dB and fs_hot at -215 uV and -0.26 dB.
3. A leakage-return junction at each OTA input (a 0.42/0.15 um pfet with its terminals tied, well
   at vdd) nulled V_leak and cut the shift to -30 uV at ff_hot, but left the gain error at
   -0.48 dB and made the ss_cold operating point land at vref 0.10 V and out 0.05 V. Withdrawn.
4. A schematic trial of six four-unit segments a chain gave -125 uV and -0.04 dB at ff_hot.

About 55 mV of leakage drop across the feedback chain makes the tone raise its mean current, and
the hot channel and junctions of a seven-unit group conduct more at 0.1 V a group than at small
signal. Short groups cure the gain, and the shift then follows the chain's resistance. A sweep of
segment count, group length and P_REF units in schematic trials (design note, Pseudo-resistor
chain) showed six four-unit segments at -101 uV with P_REF of 7 units and -83 uV with 6 units. The
core is now drawn with six segments of three-unit groups and P_REF of 8 units, which gives -92.5 uV
and -0.04 dB at ff_hot and -71.0 uV and -0.06 dB at fs_hot on the extracted core.

Baseline shift over mismatch (open)
   The swing rows hold at the five corners, but a 20-sample run at tt spreads the shift from -173
   to -11 uV, 12 samples beyond -100 uV. The followers' V_GS moves with the level of m, through
   ND1's output conductance and ND2's drain-induced barrier lowering in about equal shares (ideal
   substitutions in diagnostic schematic runs). Two series units for each of ND1 and ND2 cut the
   nominal shift at tt only from -72 to -41 uV on the schematic. Listed in ``signoff/pending``.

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

I_B rose by 25% when cold
   With 0.5/20 um units P7-P8 ran on the kit's second subthreshold slope, and its voltage in units
   of phi_t shrank with temperature, so I_B was 25.1, 20.1 and 19.4 pA at 0, 27 and 70 C and fc read
   3.06 Hz at ff, 1.98 V and 0 C. P7 and P8 are now 2/20 um units, at a few pA per square, and I_B is
   17.5, 17.1 and 17.4 pA.

A wide PSENSE held a stopped source off at 70 C
   With PSENSE widened with the rest of the source, its drain junction lifted ``sense`` in a
   stopped source at fs_hot, the injector stayed off and the block sat at 0.97 pA. PSENSE is a
   single bias unit again.

Three and four series units in the NMOS bank lost the operating point
   Longer bank stacks match better, but their pA-level inner nodes made the ss_cold operating point
   fail at the half and third settings (source stepping failed) and the ac bench carried on,
   reading a corner of 73 Hz. The bank is two 4/20 um units a device, and the ac bench now refuses a
   setting whose passband gain is more than 1 dB from the full setting's.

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

The sparse solver took minutes for one operating point
   With the extracted core, one operating point at ss_cold took about 6 minutes in true gmin
   stepping with ngspice's default sparse solver, and a whole sign-off run on 2 cores had done only
   13 ac runs after 23 minutes. KLU gives the same solution in 10 s, so every deck but ``noise``
   (where KLU breaks .noise) sets ``.option klu``. Skipping the first Newton iterations instead
   (``noopiter``) was fast but converged to a wrong state, vref at 0.81 V.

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

Swing sweep stopped at a missed row
   ``make swing-sweep`` gave up when ``signoff sim`` exited with 1, which it does whenever a row is
   missed, so the 6 mV point past the stated range (-137 uV at tt) left no record at all. The
   sweep now reads the figures of every amplitude whatever the exit status, and fails only when a
   point has none.

Setting step taken from a stopped source
   The first setting-step deck tightened reltol to 1e-6 so that out's step would be exact. Every
   operating-point method then failed at tt, and the fallback left the source at 0.0025 pA with out
   at 45 mV, which the source check of the posts refused. reltol of 1e-5 failed the same way, and
   3e-4 and 1e-4 did so at ss_cold. The deck now keeps reltol at 1e-3 and tightens abstol to
   1e-17 A and vntol to 1e-9 V. Six tolerance sets gave steps within 0.31 mV of each other at out
   (3 uV at the input) at tt and 70 C and at ss_cold.

THD at 100 Hz read high after short settling
   With 20 cycles (0.2 s) of settling the 100 Hz THD read 0.238% at tt against 0.230% after
   50 cycles, because the high-pass corner's time constant is about 0.1 s and its tail was still
   in the window. The 100 Hz tone now settles for 50 cycles and the fit takes out a straight-line
   trend besides the harmonics.

Model
-----

Model deck at the simulator's default temperature
   The first model response ran at 27 C whatever the corner, because the deck set no ``.temp``
   and the ladder takes phi_t from the simulator. The corners came out 8% low at 0 C and 15% high
   at 70 C, the ratio of the thermal voltages. The model deck now sets the block runs' temperature.

Chain resistance from DC steps
   The resistance from +-5 mV DC steps at one end was 6% under the AC small-signal value at the
   quarter setting at tt (2.00 against 2.12 TOhm), and the model missed the transistors' corner by
   8% there. With ngspice's default reltol of 1e-3 the node voltages settle only to about 0.1 mV,
   a few percent of the step. The resistance is now the real part of the transfer admittance at
   10 mHz, and the model agrees within 1.3% at tt.

Current through a 1 Ohm hold
   Holding the far end through 1 Ohm gave currents in steps of 2.2 fA, since the current is the
   difference of two node voltages near 1 V in double precision. The hold is 1 MOhm.

Floating end read from the AC plot
   The large-drop run held the far end at ``v(nb)`` read after an AC analysis, which is the AC
   value there, so the chain had 1 V across it and carried 2.9 pA in place of 0.18 pA. The floating
   voltage is now read right after the operating point.

Capacitances from single-node injections
   A capacitance matrix from 1 A at one inner node at a time, at 1 kHz, gave the middle nodes a
   negative capacitance to ground (about -8 fF), since the followers drive the gates from the
   middle nodes and the network is not passive. The ladder then missed the transfer admittance's
   phase by a factor of 2.4 at fs_hot and the corner by 6%. A free fit of four capacitances to
   the transfer admittance up to 100 Hz also went negative. The model now has one capacitance to
   ground at every inner node and one from each middle node to its outer terminals, both kept
   positive and fitted to the transfer admittance from 10 mHz to 30 Hz, and it agrees within 1%
   at every corner.

Model agreement met by construction
   The bench fitted ratio, slope and the junction current to block runs at the very corner,
   temperature and settings at which it then compared fc, so ``model_agreement`` could not fail.
   The ladder knew temperature only through phi_t. The tt fit at 27 C, run at 70 C with that
   temperature's Ibias, was -11 to -31% off the transistors (full to quarter), and the 70 C fit run
   at 27 C was +16 to +51% off. The ladder now has the kit's junction laws on the drawn areas (the
   pfet's p+ diffusions across each group, P_REF's drains and well, and the n-wells), its channel
   follows Ibias and phi_t, and only ratio, slope and the capacitances are fitted, once at 27 C.
   fc is judged at 0 and 70 C at tt and at the corner's own temperature elsewhere.

Model operating point at 70 C
   The first model with the group's inner diffusions found no operating point at 70 C (gmin and
   source stepping failed, then "timestep too small"), though it ran at 0 and 27 C. OpenVAF
   refuses ``limexp`` inside the loop over a group's units, and a plain ``exp`` of a forward-biased
   diffusion overflowed in Newton's first steps. The loop now uses an exponential that continues
   as a straight line beyond an argument of 40, far outside the operating range.

fA figures in tests passed at any ratio
   ``pytest.approx`` adds an absolute tolerance of 1e-12 by default, so a comparison of fA
   currents or pS conductances passed whatever their ratio. The pfet's junction test at 0 C passed
   this way while the kit's body current was 1.47 times the law's junction current, because the
   kit adds about 8 aA there whatever the junction's size. Every comparison of such figures now
   gives ``abs=0``, and the 0 C pfet case uses a ten times larger drain.

Slope factor from a chain
   The wells alternate along the chain, so a drop lifts the gate drive of one group and lowers that
   of the next, and the slope factor's first-order effect on the chain cancels. A synthetic ladder
   with a slope of 1.95 is fitted with 2.05 (ratio within 0.1%), and the two ladders' resistances
   at 70 C agree within 1%. The fit keeps the slope, and the test holds it to 10%.

Recorded runs
-------------

Input impedance with the skin models left floating
   The first input-impedance deck drove the IP's pins straight from its sources, which left the
   fixture's skin models (51 kOhm with 47 nF) hanging from undriven electrode nodes, and every
   operating point failed. The electrodes are now driven as in the other benches, and each
   admittance is the source's current over the voltage at the pin, behind the skin model.

Device names built in a control loop came out empty
   The leakage deck first built each device's name from a loop variable, as in
   ``@m.xdut.xpr.xcore.$unit.msky130_fd_pr__pfet_01v8[id]``. ngspice read ``$unit.msky130...`` as
   one variable name, so every name was empty and every figure missing. The deck now prints each
   device's currents on a line of its own, and ``tools/records.py`` refuses a file in which the
   currents do not add up at vref.

Cascoded followers leave the mismatch spread
--------------------------------------------

With ND1 and ND2 cascoded, the input-range shift at tt fell from -72 to -6 uV on the schematic, but
over the 20 samples it still spread from -134 to +132 uV. Ideal followers gave -91 to +109 uV, so
the spread is the mismatch of each segment's two groups, not the followers. Nine segments cut it
to -64 to +88 uV (schematic). Drawn, that core's m lines added about 20 fF a node, and the shift
moved to -43 uV nominal and -119 to +38 uV over the samples (extracted). Fix: the nine-segment
core is now drawn with each m line short and shielded by its own g (next entry), and the model has
as many sections as the netlist has segments. At 5 Hz the 20 samples at tt now give -80.4 to
+63.0 uV (extracted). At 100 Hz they still give -218.6 to +241.7 uV, since the chain is then an RC
line and the first segments carry most of out's swing. On the schematic a MIM capacitor across
each segment, which makes the swing divide evenly at 100 Hz, cut the spread from -200.2 to +151.1 uV
to -103.1 to +60.7 uV with 150 fF, and 50 fF with units of four times the gate area met the row
(-77.7 to +27.6 uV); the larger units' wells would about double the hot leakage drop, so both wait
for the hot-end mode's core, and the row stays open in ``signoff/pending``.

The shift grew with the tone on the drawn core
----------------------------------------------

The six-segment core, drawn, gave -93.6, -272.0 and -458.0 uV at 5, 30 and 100 Hz at tt, against
about -72, -88 and -69 uV on the schematic. Magic gave each m node 21 to 25 fF, 3 to 7 fF of it to
the neighbouring segment's m line and up to 3.4 fF to the other chain's. With only the m nodes'
capacitance removed from the extracted netlist the runs gave -73.4, -93.9 and -86.5 uV, so the m
lines' wiring was the cause. Fix: each m line now runs short from its segment to its own follower
beside it, under a shield tied to the segment's g, which follows m. Each m node sees 6.28 to
6.29 fF, 5.94 fF of it to its own g, and the extracted shift at tt lies within 11.1 uV of the
schematic's at every tone.

Hot followers are too slow for 30 and 100 Hz
--------------------------------------------

On the nine-segment core the shift at fs_hot is -25.3 uV at 5 Hz but -187.4 uV at 30 Hz and
-539.7 uV at 100 Hz (extracted; schematic -117.5 and -337.6 uV), and it grows further at fs, 1.98 V,
70 C. Ideal followers give -62 uV at 100 Hz, and removing only the diodes of the g nodes' p-wells
gives -86 uV, so the followers and the load on g set it. At fs_hot a follower carries about 17 pA,
since ND1's V_GS is vref, 0.275 V. Four followers in parallel (-149 uV) and ND1 and ND2 at
L = 5 um (-142 uV) help but do not meet 100 uV, and a follower that carries enough hot carries far
too much cold. Open: a follower current that tracks Ibias belongs with the hot-end mode.

Source-current floor voided the start-up fault
----------------------------------------------

The floor of 5 pA on the source current, applied to every post, also ran on the start-up bench.
With the start-up injector tied off the run ends with the source stopped, so the post refused the
run instead of printing the late t_on, and the planted fault was no longer caught (clean-clone
sign-off run). The start-up and supply benches start from a supply ramp and judge the start
themselves, so the floor now applies only to the benches that start from an operating point.

Nine segments widened the setting step over mismatch
----------------------------------------------------

The full-to-quarter baseline step over 20 samples at tt and 70 C was -51 to +82 uV on the
six-segment core and is -220.3 to +150.6 uV on the nine-segment one (extracted, sign-off run). The
step is the change, between the settings, of the difference between the two chains' leakage drops.
Sixteen inner wells in place of ten raised the drop at the quarter setting when hot to 0.32 to
0.36 V, and in the worst sample the two chains' drops differ by 10 to 12%. Open: the hot-end mode
must cut the drop at the quarter setting (``budget_vleak_quarter_hot``), which also narrows this
step.
