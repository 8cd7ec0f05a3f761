turtau design note
==================

turtau is a capacitive-feedback band-pass amplifier with C1/C2 = 20 pF / 0.2 pF. Each OTA input
has C1 to its electrode and C2 with a pseudo-resistor chain to its reference, vcm on the + side and
out on the - side, as in the two-chain filter of Tunable CMOS Pseudo-Resistors, Section IV. The
chains set the high-pass corner. They are biased by a self-biased current source (SBCS) whose
current follows the PMOS sheet specific current I_SH, divided by 1 to 4 in a PMOS mirror, and turned
into a floating gate drive by P_REF and a follower pair in each segment.

Every figure in this note comes from an ngspice run with the kit's models. The pseudo-resistor
core (P_REF, the followers and both chains) is simulated as Magic extracts it from its drawn layout,
with capacitance only, and the well diodes of ``pr_wells`` and ``pr_block`` are added from the drawn
areas. Every other block is its schematic with estimated wire loads. Block figures were taken in
block testbenches while the cells were sized (not committed). The whole-IP figures are from
``signoff sim signoff/turtau.toml BENCH --corner CORNER --samples 0`` and from the sign-off run that
the README reports. A figure marked "first cut" belongs to the earlier design and is kept for
comparison. The Verilog-A model's figures (Verilog-A model, Long record) are marked as model
figures, and the decoder's come from Icarus and OpenROAD.

Sheet specific current and unit devices
---------------------------------------

``tools/gmid.py`` sweeps each unit device at \|V_DS\| = 0.9 V and writes the gm/ID tables in
``doc/gmid/`` (typical corner). It also prints I_SH of the pfet_01v8 unit (0.5/20 um), taken from
the strong-inversion slope of sqrt(I_D), since in the ACM model
d sqrt(I_D) / dV_G = sqrt(I_S) / (n phi_t), with n from the weak-inversion peak of gm/ID.

.. list-table:: I_SH of pfet_01v8 (``python3 tools/gmid.py --out DIR --corner ...``)
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - I_SH (nA)
     - 36.5
     - 26.7
     - 58.5
     - 51.8
     - 31.3

The textbook gm/ID method (I_S where gm/ID has fallen to 2/3 of its peak) is printed beside it as
``i_sh_weak_na`` and gives 0.215 nA at tt. It is not used, because the kit's long pfet_01v8 has a
second subthreshold slope below about 1 nA per square: gm/ID peaks near 29.5 at about 1 pA per
square, then sits on a shoulder near 17, so the 2/3 point lands in the pA region and moves by 50
times across the corners.

.. list-table:: Unit devices
   :header-rows: 1

   * - unit
     - device
     - W/L (um)
     - used in
   * - bias unit
     - pfet_01v8
     - 0.5/20
     - SBCS PMOS, tune_mirror
   * - pseudo-resistor unit
     - pfet_01v8
     - 0.42/1.5
     - pr_core chains, P_REF
   * - NMOS unit
     - nfet_01v8
     - 0.5/20
     - SBCS NMOS bank, followers ND1 and ND2
   * - input unit
     - pfet_01v8_lvt
     - 10.8/2.5
     - OTA input pair, 10 a side
   * - mirror units
     - nfet_01v8, pfet_01v8
     - 4.5/20, 4/20
     - OTA mirrors

The bias unit is the longest bin of the kit (W = 0.42 um at L = 20 um fails the ss model check).
The pseudo-resistor unit is short, because long units make large wells whose leakage at 70 C
starves the quarter setting (see Leakage at 70 C).

Self-biased current source
--------------------------

The SBCS follows Tunable CMOS Pseudo-Resistors, Section III-A. P7-P8 is the weak-inversion
self-cascode pair with S7/S8 = 4 and P5-P6 the moderate-inversion pair with S5 = S6, coupled by the
voltage-following mirror P3-P4/N1-N2. P5 carries 12 I_B, P6 13 I_B, P7 I_B and P8 2 I_B.

In the first cut every PMOS was the 0.5/20 um bias unit. P7-P8 then ran at about 24 pA per square,
on the kit's second subthreshold slope, and V_DD - V_Y came out at 2.90, 2.63 and 2.37 phi_t at 0,
27 and 70 C. P5-P6 followed it, so I_B rose by 25% from 27 C to 0 C and fc rose with it (3.06 Hz at
0 C at ff and 1.98 V). P7 and P8 are now 32 and 8 parallel units of 2/20 um, which brings the pair
down to a few pA per square. There V_DD - V_Y is 2.41, 2.31 and 2.20 phi_t, close to the ln 9 of
eq. (5), and I_B no longer climbs when cold. P5 and P6 were retrimmed to 76 series bias units each
for I_B = 17.1 pA at tt (i_f5 near 17).

.. list-table:: I_B in pA (block testbench, SBCS with the tuning mirror at the full setting)
   :header-rows: 1

   * - process, vdd
     - 0 C
     - 27 C
     - 70 C
   * - tt, 1.80 V
     - 17.5
     - 17.1
     - 17.4
   * - ss, 1.62 V
     - 14.9
     - 14.9
     - 15.5
   * - ff, 1.98 V
     - 20.3
     - 19.3
     - 19.4
   * - fs, 1.62 V
     - 17.2
     - 16.7
     - 17.0
   * - sf, 1.98 V
     - 17.9
     - 17.4
     - 17.8

Note that I_B now rises slightly when hot instead of falling. This helps the full over quarter
ratio at ss, 1.62 V and 70 C, because there the quarter setting's channel competes with the
junctions, and it stays above 2 although fc at tt went down by 16%.

The SBCS is very sensitive to an offset between V_X and V_Y, since P5-P6 gives only about
0.7 phi_t per e-fold of current. 1 mV between P3 and P4 moves I_B by about 4.5%, and N1 against N2
acts the same way through the mirror ratio. In the first cut N1-N2 alone gave 58% of the spread of
I_B. P3 and P4 are now four branches of two 2/20 um units, and every NMOS of the bank is two
4/20 um units in series. The wide nfet pays twice, because the kit's nfet_01v8 threshold mismatch
grows as the width falls (a 0.5 um unit has 1.42 times the sigma per unit area of a 4 um one). We
tried three and four series units in the bank as well. They match better, but the pA-level inner
nodes made the operating point fail to converge at ss_cold at the half and third settings, which
the ac bench then read as a 73 Hz corner. The ac bench now refuses a setting whose passband gain
differs from the full setting's by more than 1 dB.

The source has a zero-current state. Its start-up senses the loop with PSENSE, a one-unit copy
of P7 that pulls the node ``sense`` up once the source runs, against NBLEED, an nfet whose gate is
at vss. While ``sense`` is low the injector XPINJ pushes current through P3C into the NMOS bank.
The 0.46 pF MIM capacitor on ``sense`` holds it low through the supply ramp. The sense path also
acts at DC, so the operating point lands on the running state at every corner. PSENSE stays a
single bias unit. As a wide unit its drain junction leaked enough at 70 C to lift ``sense`` in a
stopped source, the injector stayed off, and the operating point at fs_hot landed on the
zero-current state.

The larger bank adds gate capacitance, so the source now settles in 59 to 74 ms after the supply
ramp instead of 10 to 15 ms. That is over the 50 ms of the plan's budget but well inside the 250 ms
limit. With the injector tied off (the planted start-up fault) the source stays under 1 pA for the
whole 300 ms run at every corner, so the start-up row fails.

Tuning mirror and decoder
-------------------------

``tune_mirror`` has four diode-connected input units and one output unit. Each of them is a stack
of six 0.5/20 um bias units in series, because IN0 against OUT is the whole mirror error at the
full setting and as single units they gave 10% of the variance of ln fc. The stack has six times the
area and still only one drain junction on iout, so the leakage into iout at 70 C is unchanged
(0.077 pA at ss and fs, 0.36 pA at ff with iin open). The diode drop is larger, and iin sits at
0.86 V at ss, 1.62 V and 0 C, which still leaves the gate switches room. A deselected unit's gate
goes to vdd and a selected one's to iin, through PMOS switches, so no switch junction sits on
iout. The decoder turns sel1 sel0 into the thermometer code from kit
cells (nor2_1, nand2_1 and four inv_1).

.. list-table:: Decoder
   :header-rows: 1

   * - sel1 sel0
     - setting
     - t1 t2 t3
     - Ibias
   * - 00
     - full
     - 0 0 0
     - I_B
   * - 01
     - half
     - 1 0 0
     - I_B / 2
   * - 10
     - third
     - 1 1 0
     - I_B / 3
   * - 11
     - quarter
     - 1 1 1
     - I_B / 4

In the ac bench the steps of fc are 2.00, 3.00 and 3.98 at tt, within 1% of the ideal 2, 3 and 4.
Note
that the kit's standard-cell netlists carry no junction areas, so the decoder's own junction
leakage is missing from every figure.

Pseudo-resistor chain
---------------------

A segment is two back-to-back groups of k = 3 series units, each group's n-well at its outer
terminal. Its follower senses the middle node m and drives g = m - vref, so the gate drive of the
upstream group rises with the drop in either direction. P_REF is p = 8 parallel units with shared
drains. All of it is one leaf cell, ``pr_core``, typed out by ``cells/gen_pr.py``. With
S_ref / S_group = p k, eq. (1) of Tunable CMOS Pseudo-Resistors gives

    R_chain = N (2 phi_t / Ibias) p k = 6 x 3.03 GOhm x 24 = 436 GOhm at 17.1 pA and 27 C,

which with C2 = 0.2 pF and the real OTA gain gives fc = 1.52 Hz at tt in the ``ac`` bench. The
drawn core alone, with 20 pA forced into vref, gives 407, 377 and 420 GOhm a chain at tt, ss_cold
and ff_hot (``signoff run signoff/pr_core.toml``, extracted), against 372 GOhm from the formula.

N = 6 segments. The segment count trades two hot effects against each other. Each segment adds a
well whose leakage flows through the chain, so the leakage drop V_leak grows with N (with 1 um
nine-unit groups in the first cut, N = 3, 5 and 9 gave 173, 416 and 776 mV at ff_hot in the
quarter setting). A long group, on the other hand, carries a large share of the output swing, and
when hot its channel and inner p+ junctions conduct more at 0.1 V a group than at small signal.
With three seven-unit segments the 5 mV tone lost 0.45 dB and moved out's mean by -256 uV
(input-referred) at ff_hot, against the input-range rows of 0.2 dB and 100 uV. We swept the segment
count and group length in schematic trials at ff_hot and fs_hot, with the well diodes scaled from
the drawn strip (``swing`` and ``ac`` benches, run outside CI in scratch copies of the project):

.. list-table:: Segment trials, schematic, ff_hot / fs_hot
   :header-rows: 1

   * - N x k, P_REF units
     - shift (uV)
     - gain error (dB)
     - fc full at ff_hot (Hz)
     - fc ratio at ff_hot
     - OTA inputs at quarter, ff_hot (V)
   * - 3 x 7, 8 (drawn before)
     - -247 / -206
     - -0.41 / -0.24
     - 2.07
     - 2.30
     - 1.011
   * - 6 x 4, 7
     - -101 / -73
     - -0.04 / -0.05
     - 1.75
     - 2.92
     - 0.914
   * - 6 x 4, 6
     - -83 / -59
     - -0.03 / -0.04
     - 2.02
     - 3.08
     - 0.937
   * - 6 x 3, 8 (drawn)
     - -77 / (not run)
     - -0.03 / (not run)
     - 2.03
     - 3.23
     - 0.969
   * - 8 x 3, 6
     - -68 / -47
     - -0.01 / -0.04
     - 1.95
     - 3.35
     - 0.900
   * - 9 x 3, 5
     - -63 / -43
     - -0.01 / -0.03
     - 2.05
     - 3.45
     - 0.879

Shorter groups fix the gain at once, and the shift then follows the chain's resistance and its
leakage. Of the six-segment trials, three-unit groups keep P_REF at eight units and leave the OTA
inputs highest in the hot quarter setting, and six segments need a third fewer followers than
nine, so that is what is drawn. A chain's five inner wells are 11.1 um^2 each and its end wells
5.6 um^2, 67 um^2 of well in all against 68 um^2 with three segments, but 113 um of perimeter
against 118 um. With the extracted core the response peaks by 0.47 to 0.59 dB above the passband (``peak_db``)
against 0.2 to 0.3 dB with three segments, which gates nothing. On the schematic it is 0.22 dB at
tt and 0.23 dB at ff_hot, so most of it comes from the extracted wiring of the m and g lines.

The followers are one 0.5/20 um nfet unit each (ND1 and ND2 identical, isolated p-wells, body at
source). In the first cut they drew 0.55 nA each at tt, 0.97 nA at ss_cold and 12 nA at sf_cold,
over the 0.5 nA budget of the plan, because vref moves from 0.26 to 0.56 V across the corners and
ND1 sits near threshold. We measured them again on the drawn six-segment core with the model
bench's block deck of each corner (bias core and extracted core at the full setting, both chains
at vcm, the core on a supply of its own): 0.49 nA a follower at tt, 0.88 nA at ss_cold, 12.6 nA at
sf_cold, 0.17 nA at ff_hot and 0.015 nA at fs_hot. The twelve followers take 152 nA at sf_cold and
5.9 nA at tt, so the budget is still missed cold, and the supply row is met.

Drawn core
----------

``layout/pr_core.py`` draws the core with gdstk and writes ``build/gds/pr_core.gds``
(``make layout``). Both chains sit in one array of 0.42/1.5 um pfet units. Each group of three units
is a single strip of diffusion whose inner diffusions are left bare, so a group has contacts only
at its two ends. The chains' wells alternate row by row (pa, na, pn1, nn1 down to nn3, then P_REF,
then pn4, nn4 down to pb, nb), so that a gradient across the array hits both chains alike, and a row of shorted
dummies at vdd closes the array above and below. The twelve followers (24 nfets) sit in one row to the right of a
channel of metal-2 tracks, in one deep n-well at vdd, each nfet in its own isolated p-well. Their
26 metal-3 lines run at a 0.75 um pitch so that all of them cross the 20 um gates. Every port is
labelled on metal in the top cell. The plot in ``doc/plots/pr_core.png`` is made by
``layout/plot_pr_core.py`` (``make layout-plot``).

Every boundary node of a chain has its own n-well, and the two groups that meet at an inner node
share that node's well, one strip above the other. Each well is tapped by an n+ tap butted against
its strip's outer contact, which ties the well to the group's outer terminal without a separate
tap row. That is why the drawn wells are smaller than the first estimates of the plan.

.. list-table:: Wells as drawn (printed by the layout script)
   :header-rows: 1

   * - well
     - area (um^2)
     - perimeter (um)
     - area with three seven-unit segments (um^2)
   * - chain end (pa, pb, na, nb)
     - 5.59
     - 15.00
     - 11.34
   * - shared inner node (pn1 to pn5, nn1 to nn5)
     - 11.12
     - 16.66
     - 22.55
   * - P_REF (vref)
     - 13.84
     - 34.64
     - 13.84
   * - follower p-well (each of 24)
     - 27.66
     - 46.10
     - 27.66
   * - deep n-well (all followers)
     - 1236.3
     - 151.4
     - 632.7

The 0.84 um minimum n-well width sets the height of an end well. A p-well is a 1.27 um wide hole
in the n-well (the n-well spacing) and is tapped at both ends, because a 20 um device cannot keep
every n-diffusion within 15 um of a single p-tap. The deep n-well needs 1.03 um of enclosure
around the holes and 4.5 um of spacing to the chain wells.

At a strip's outer end a dummy transistor closes the strip with its gate, source and drain tied to
the outer node, so LVS drops it. At the middle end we draw only a dummy poly line beside the
diffusion. A dummy transistor there adds a stub of p+ junction at m, which leaks across its group
when hot. In the first drawing it raised the extracted fc at ff_hot by 16% and dropped the tuning
ratio to 2.21.

``cells/gen_pr.py`` imports the script's well geometry to type out the n-well, p-well and deep
n-well diodes in ``pr_wells`` and ``pr_block``, which no MOS model or extraction holds. The
extraction carries the wire loads that used to be estimated. ``signoff/pr_core.toml`` checks the
core in Magic's and KLayout's DRC, netgen's LVS and the capacitance-only extraction (area
3931 um^2, 632 fF of wiring, against 1494 um^2 and 304 fF with three segments), and holds one chain's small-signal resistance at 20 pA into vref to 200
to 1590 GOhm, the range in which C2 = 0.2 pF keeps 1/(2 pi R C2) inside 0.5 to 4 Hz. With the
extracted core the amplifier's fc is 3.9% under the schematic's at tt (1.52 against 1.58 Hz) and
4.3% under at ff_hot (1.95 against 2.03 Hz), because of that wiring.

Operating point and input range
-------------------------------

vref is P_REF's source-gate voltage. Every chain node must stay at or above vref plus ND1's
saturation voltage (about 0.11 V), and the OTA inputs must stay where the pfet_01v8_lvt pair keeps
its tail saturated. out is a chain node too, the driven end of the feedback chain.

An ECG lead gives a differential tone of 5 mV peak on top of the electrode offsets, and that swings
out by about 0.48 V each way. Its swing must therefore stay above the follower floor and below the
OTA's output ceiling (about vdd - 0.22 V). The bench feeds vcm from 0.58 vdd through 10 kOhm, which
puts out's mean near the middle of that window at every corner. The integrator must give vcm as
the same fraction of the supply. We state the input range as 5 mV peak at 1.8 V and above and
4 mV peak at 1.62 V, where a 5 mV tone already reaches the ceiling at ss_cold.

The OTA tail used to be one 4/20 um unit with a vdsat of 0.17 V, which capped vcm near 0.95 V at
ss_cold. The reference and the tail are now four such units each, which brings vdsat to 0.09 V and
leaves 0.19 V across the tail with the inputs at 0.94 V.

.. list-table:: Window at the full setting (``ac`` bench, extracted core)
   :header-rows: 1

   * - corner
     - vref (V)
     - floor (V)
     - ceiling (V)
     - vcm (V)
     - OTA inputs, full / quarter (V)
     - smallest ND1 V_DS (V)
   * - tt
     - 0.430
     - 0.54
     - 1.58
     - 1.044
     - 1.044 / 1.044
     - 0.615
   * - ss_cold
     - 0.502
     - 0.61
     - 1.40
     - 0.940
     - 0.939 / 0.939
     - 0.439
   * - ff_hot
     - 0.313
     - 0.42
     - 1.76
     - 1.148
     - 1.094 / 0.970
     - 0.783
   * - fs_hot
     - 0.264
     - 0.37
     - 1.40
     - 0.940
     - 0.878 / 0.740
     - 0.617
   * - sf_cold
     - 0.558
     - 0.67
     - 1.76
     - 1.148
     - 1.148 / 1.148
     - 0.591

The ``swing`` bench runs the stated tone at 5 Hz for six cycles from the operating point and
measures the last one. It fails when the means of the last two one-cycle windows differ by more
than 10 uV at the input, so an unsettled mean is never judged. ``shift_uv`` is out's mean less its operating-point value, divided by the
gain at 100 Hz. ``gain_error_db`` compares the tone's fitted gain with the small-signal gain at 5 Hz
from the same run, because the high-pass corner already moves the gain at 5 Hz by a few tenths of a
dB. The gain row catches clipping, which the DC loop hides from the mean.

.. list-table:: Swing bench, extracted core (``signoff run signoff/turtau.toml``; rows: shift -100 to 100 uV, gain within 0.2 dB)
   :header-rows: 1

   * - corner
     - tone (mV)
     - shift (uV)
     - gain error (dB)
     - out, lowest to highest (V)
   * - tt
     - 5
     - -93.6
     - -0.002
     - 0.546 to 1.517
   * - ss_cold
     - 4
     - -63.9
     - -0.002
     - 0.540 to 1.322
   * - ff_hot
     - 5
     - -92.5
     - -0.042
     - 0.664 to 1.611
   * - fs_hot
     - 4
     - -71.0
     - -0.056
     - 0.546 to 1.312
   * - sf_cold
     - 5
     - -73.8
     - +0.038
     - 0.655 to 1.625

Both rows are met at every corner, with the shift within 7% of its limit at tt and ff_hot. At tt and
the cold corners the shift comes from the chain itself, not from the window: moving vcm by 0.1 V
changed it by less than 10 uV with the three-segment core. When hot, the well leakage holds the
feedback chain off zero drop (out - ota.inn is -0.1 mV at tt and 55 mV at ff_hot), so the tone
raises the chain's mean current on its exponential characteristic and out's mean falls. With the
three-segment core this gave -256 uV and the tone lost 0.45 dB at ff_hot, because the first segment
carried about 0.1 V a group and the hot channel and p+ junctions conduct more there than at small
signal. Neither the OTA (its large-signal gain at ff_hot was 2275 against 2346 small-signal) nor
the window was the cause. Moving vcm, a leakage-return junction at each OTA input, and longer
segments each failed one row or another corner (``doc/failures.rst``), and the segment trials of
the previous section led to the present core.

The swing rows are judged at the five corners only, and over mismatch the shift does not hold. A
20-sample run at tt (``signoff sim signoff/turtau.toml swing --corner tt --samples 20``, extracted
core) spreads it from -173 to -11 uV with a sigma of 53 uV, and 12 of the 20 samples lie beyond
-100 uV. The three-segment core gave -170 to +80 uV (sigma 66 uV, 8 beyond) in the same run.

At tt the mean shift comes from the followers. Their V_GS moves with the level of m, which swings
with out in the first segments, so the gate drive and the chain's conductance rise and fall with
the tone's polarity. We took this apart in diagnostic schematic runs at tt, in scratch copies that
are not committed. With every follower replaced by an ideal g = m - 0.429 V the shift fell from
-72 to -1.5 uV. With only ND1 replaced by an ideal 0.49 nA sink it was -36 uV, and with only ND2's
drain held 0.756 V above m it was -38 uV, so ND1's output conductance (its drain is g) and ND2's
drain-induced barrier lowering (its drain is vdd) take about half each. Two series units for each
of ND1 and ND2 gave -41 uV. A follower whose V_GS no longer depends on m (a cascoded ND1 and a
drain for ND2 that follows m) would remove most of it, but it must keep the follower current at
fs_hot in the quarter setting well above the g node's leakage, and it is not built.

Leakage at 70 C
---------------

The kit's ps2nw diode leaks 0.67 fA at 27 C and 0.29 pA at 70 C from a 23 x 8 um well at 0.9 V,
against 84 fA measured for the same well in the reference design at its highest temperature
(Tunable CMOS Pseudo-Resistors, Section IV). Our wells are smaller, 5.6 um^2 at the chain ends and
11.1 um^2 where two groups merge (as drawn), and each leaks 31.5 and 39.8 fA at 70 C (model bench
block run at ff_hot), since their perimeter leaks as much as their area. The leakage flows out
of every well node into the substrate, so both chains drop from their driven ends towards the
OTA inputs. Because both inputs drop alike and out follows vcm, it shows as a common-mode shift
of the inputs, 0.20 V at most (fs_hot, quarter setting: 0.740 V against vcm at 0.940 V), under the
0.25 V budget. With three segments it was 0.15 V.

The p+ junctions inside each group conduct 0.7 to 1.6 pS into their own well at 70 C, more than a
group's channel at the quarter setting. They are the reason for the short units with uncontacted
inner diffusions. The leakage into Ibias is P_REF's drains and well (0.19 pA at ff_hot in the
quarter setting, first cut) plus the mirror's output drain (0.077 pA), about 0.27 pA in all,
slightly over the 0.25 pA budget of the plan. The full over quarter corner ratio at 70 C is 3.20 at
ff_hot, 3.16 at fs_hot and 3.01 at ss, 1.62 V and 70 C (extracted core), against 2.29, 2.24 and 2.14
with three segments, because the three-unit groups have a third of the inner junctions a group.

Corner over temperature and mismatch
------------------------------------

With the flattened source, fc at the full setting stays within a factor of 1.17 from 0 to 70 C at
every corner, and inside 0.5 to 4 Hz at every temperature of the sweep (``tempco`` bench in ``signoff run
signoff/turtau.toml``, extracted core).

.. list-table:: fc at the full setting in Hz, at 0, 27, 50 and 70 C
   :header-rows: 1

   * - corner
     - 0 C
     - 27 C
     - 50 C
     - 70 C
     - largest over smallest
   * - tt
     - 1.66
     - 1.52
     - 1.49
     - 1.55
     - 1.12
   * - ss_cold
     - 1.25
     - 1.18
     - 1.17
     - 1.24
     - 1.07
   * - ff_hot
     - 2.19
     - 1.96
     - 1.88
     - 1.95
     - 1.16
   * - fs_hot
     - 1.85
     - 1.70
     - 1.66
     - 1.72
     - 1.11
   * - sf_cold
     - 1.51
     - 1.38
     - 1.34
     - 1.40
     - 1.13

Over the 20 mismatch samples at tt fc lies between 1.30 and 1.71 Hz, with sigma(ln fc) = 0.097
and sigma(ln I_B) = 0.043 (``signoff sim signoff/turtau.toml ac --corner tt --samples 20``,
extracted core). The first cut gave 1.20 to 2.22 Hz and 0.16.

We found the contributors with a linear budget. Each device's units were shifted together by 1 mV
through ``delvto``, its sensitivity d ln I / dV_T was read from one operating point, and it was
weighted with the kit's sigma for the device's whole area (5.856 mV um for pfet_01v8 and
3.356 mV um for nfet_01v8 with its width factor). The SBCS and the mirror were run as a block at tt
and 27 C, and P_REF, the groups and the followers in the whole IP on the ac response of the first
cut's schematic core. Summed in quadrature, the first cut's budget gives sigma(ln fc) = 0.16, which
is what its 20 samples showed.

.. list-table:: Share of the variance of ln fc at tt
   :header-rows: 1

   * - devices
     - first cut
     - three-segment core
   * - P_REF against the groups
     - 23%
     - 59%
   * - followers ND1, ND2 of the feedback chain
     - 5%
     - 13%
   * - groups of the feedback chain
     - 4%
     - 11%
   * - SBCS, N1 and N2
     - 40%
     - 5%
   * - SBCS, P3 and P4
     - 11%
     - 4%
   * - SBCS, P8, NOUT and the rest
     - 7%
     - 3%
   * - tuning mirror, IN0 and OUT
     - 10%
     - 4%
   * - sigma(ln fc), all together
     - 0.160
     - 0.099

We did not run the budget again for the six-segment core, whose 20 samples give a sigma(ln fc)
of 0.097 against 0.100 for the three-segment core. The chain to vcm does not move fc at all in this
budget, so only the feedback chain's devices count. P_REF is now the largest term by far. It is eight 0.42/1.5 um units (2.6 mV of sigma), and
quadrupling its area would bring sigma(ln fc) to about 0.07, at the cost of a larger drawn core.

OTA
---

The OTA is a symmetrical three-mirror OTA. The reference and the tail are four 4/20 um pfet units
each, mirrored 1:1 from the 250 nA that the bench sinks at ``ib``. The input pair is ten 10.8/2.5 um
pfet_01v8_lvt units a side (270 um^2) with the body at vdd, at gm/ID of 22.7. The NMOS mirrors are
stacks of seven 4.5/20 um units, diodes one stack and the output sinks two, and the PMOS mirror is
four stacks of three 4/20 um units a side.

.. list-table:: OTA in the closed C1/C2 loop, inputs at 0.85 V (block testbench, first cut's one-unit tail)
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - DC gain (dB)
     - 67.1
     - 66.5
     - 67.6
     - 67.0
     - 67.0
   * - fh (Hz)
     - 1895
     - 1933
     - 1793
     - 1736
     - 2009
   * - phase margin (deg)
     - 86.9
     - 87.2
     - 86.6
     - 86.9
     - 86.9
   * - input capacitance (pF)
     - 0.43
     - 0.47
     - 0.40
     - 0.43
     - 0.43

The OTA takes 1.0 uA at every corner. Its noise from 1 Hz to 1 kHz is 4.9 uVrms at tt, mostly the
input pair's and the NMOS diodes' 1/f noise. The mirror poles sit near 20 and 45 kHz, about 11 to 13
times fh rather than the 100 times of the plan. The phase margin is still over 86 deg, and pushing
the poles out would cost the gain and noise budgets.

Testbenches
-----------

Every deck sets ``gmin = 1e-18`` S, six decades under the 1.25 pS channel conductance of a segment,
and one thread. Every deck but ``noise`` uses the KLU solver, because the default sparse solver
took about 6 minutes for one operating point at ss_cold where KLU takes 10 s. KLU breaks .noise, so
the noise bench keeps the sparse solver. The electrodes are 51 kOhm in parallel with 47 nF each, the setting pins are driven
through 1 kOhm, vcm through 10 kOhm, and out is loaded with 5 pF. Each deck prints the SBCS output
current ``isrc_pa``, ``vref_v``, the OTA input levels and ``nd1_vds_min_v`` from its first
operating point (``benches/bias_probe.inc``). Measurements are made by ``tools/measure.py`` from the
vectors that each deck writes.

The start-up time is the time after which the SBCS output current stays within 10% of its
operating-point value at the same corner. An overshoot counts until it has come back into that
band, so the injector's kick (131 nA at tt in the sign-off run, printed as ``isrc_peak_pa``) is not
taken for a start. The run lasts 300 ms, long enough for the 59 to 74 ms that the source takes and
short enough that a source settling late fails with a figure. A run that ends outside the band, or whose last
tenth still moves by more than 3%, reports the run's length (300 ms, over the 250 ms limit) with
``settled = 0``. A measurement fails outright when the operating-point current is under 5 pA or a
vector is missing.

Noise
-----

The kit's MOS noise model gives a pseudo-resistor at V_DS = 0 only about 8% of the thermal noise
4kT/R that it must have in equilibrium. ``tests/test_noise.py`` shows it on one chain at zero bias
with 20 pA into P_REF (7.9% of 4kT/R at 1 Hz, with R = 408 GOhm from a 10 mV DC step). The
``noise`` bench therefore adds each chain's thermal noise to the kit's .noise result.

The bench wraps the IP in zero-volt probes at both ends of each chain and a test current source at
each OTA input. Three AC runs on the .noise grid give the signal gain, and for each chain the
transfer from a current at its OTA end to out and the currents and voltages at both of its ends.
From these the post script finds the chain's short-circuit admittance Y_bb at the OTA end (directly
for the + chain, whose other end sits on vcm, and from the two-port matrix for the - chain, whose
other end is out). It adds 4kT Re(Y_bb), taken at the bottom of the sweep, through the measured
transfer, referred to the input. Higher up the followers drive the gates and a chain is no longer a
passive two-port, but there its current reaches the input through C1 at well under a hundredth of
the OTA's noise. The kit's own 8% stays in, so the figure errs high by that share of the chains'
part.

At tt the kit alone gives 5.02 uVrms from 1 Hz to 1 kHz, the + chain adds 1.62 uVrms (402 GOhm)
and the - chain 1.51 uVrms (463 GOhm), and the total is 5.49 uVrms (``signoff run
signoff/turtau.toml``, extracted core).

Crossings
---------

The five corners leave out some combinations that the specification's ranges allow. We ran each
once outside CI with ``python3 tools/crossings.py`` (``make crossings``), which writes a
configuration with the extra corners and the open-electrode loop bench under ``build/crossings``
and records every command and figure line there. All runs use the extracted core. ss at 1.62 V and
0 C is the ss_cold corner itself and is judged in CI.

.. list-table:: Crossing runs (``make crossings``, extracted core; every row of the ``ac`` and ``startup`` benches met except the quarter step at ff and 70 C)
   :header-rows: 1

   * - point
     - fc full (Hz)
     - full over quarter
     - gain (dB)
     - fh (Hz)
     - t_on (ms)
   * - ff, 1.62 V, 70 C (``--corner ff_hot --at vdd=1.62``)
     - 1.86
     - 3.16
     - 39.58
     - 1720
     - 68.3
   * - ff, 1.98 V, 0 C, 20 samples (``--corner ff_hot --at temp=0 --samples 20``)
     - 1.83 to 2.47 (2.19 nominal)
     - 3.95 to 4.09 (4.03 nominal)
     - 39.59 nominal
     - 1890 nominal
     - not run
   * - ss, 1.62 V, 0 C with res and cap low
     - 1.60
     - 4.01 (3.01 at 70 C)
     - 39.54
     - 1901
     - 68.9
   * - ff, 1.98 V, 70 C with res and cap high
     - 1.52
     - 3.19
     - 39.61
     - 1740
     - 64.6

The quarter step misses its 3.2 at ff, 1.62 V and 70 C (3.16) and at ff_hot with res and cap high
(3.19), as it does at ff_hot and fs_hot, and for the same cause, well leakage at 70 C; these
project rows are listed in ``signoff/pending`` as ``tuning_steps_hot``. The half and third steps
are met at every crossing point.

Over the 20 samples at ff, 1.98 V and 0 C, sigma(ln fc) is 0.106 and the highest fc is 2.47 Hz,
under the 4 Hz limit. The nominal fc there (2.19 Hz) lies above ff_hot's 1.95 Hz, so the core
still rises when cold, but far less than the first cut (3.06 Hz nominal at the same point).

With the - side electrode open (1 GOhm of leakage and 20 pF of lead to vss in place of the skin
model, ``benches/loop_open.sp``), C1 sees the lead in series and the feedback factor about doubles.
The loop's unity-gain frequency rises from 1.60 to 3.08 kHz at tt, and the phase margin falls from
87.0 to 80.6 deg at tt, and from 86.8 to 81.0 deg at ff_hot (2.75 kHz), well above 45 deg.

Decoder logic and flow
----------------------

``rtl/tune_decode.sv`` is the decoder of the table above in SystemVerilog, and the hand netlist
``cells/tune_decode.spice`` is what every analog bench simulates. The ``logic`` bench
(``tb/logic.py``) holds three netlists to one reference model: the RTL, a gate netlist that the
bench synthesises itself with Yosys against the kit's typical Liberty, and the hand netlist turned
into structural Verilog from its X lines (pin order from the kit's SPICE, directions from its CDL).
The gate and hand netlists run on the kit's functional cell models in Icarus, the hand netlist with
its power pins, so that a cell fed from the wrong rail gives unknown outputs.

The self-checking bench steps through the four settings and all twelve ordered changes between
them, and checks every output each nanosecond for 10 ns after a change. An output must move at
most once, to the reference model's value, and x or z counts as a failure. The reference model
counts the mirror units that are on (1 to 4) and sets t_k when more than k are on, which is
written differently from the RTL. The reset test drives the static pins from time zero through a
1 ns source and checks every output from 2 ns on, at every step and every pin change. We take the
supply as up at time zero, since neither the RTL nor the functional models have a ramp. A probe at
0.5 ns must see all six outputs unknown, so that the test is known to see an x. The bench prints
``failures`` and ``unknown_outputs`` summed over the three netlists.

``flow/run.py`` takes the RTL through the kit's stock OpenROAD flow (sky130hd, ``flow/config.mk``)
to a routed block on a 50 x 50 um die, sized so that the met4 and met5 straps of the power grid
land inside the core. The decoder has no clock, so ``flow/tune_decode.sdc`` puts every port on a
10 ns virtual clock with 2 ns input and output delays, drives the inputs from a buf_2 and loads each
output with 100 fF (one 0.5/20 um switch gate of tune_mirror and its wire). ``flow/report.tcl``
reads the routed database with its SPEF, applies a derate of 0.95 early and 1.05 late on cell and
net delays, and lists the setup and hold slack of every timed endpoint at the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty views, which are the kit's nearest to the
specification's range (it has no 0 or 70 C views). The script fails when an output has no setup or
hold check, when no endpoint is timed at either corner, or when a slack is not finite, because an
untimed path reports an infinite slack.

Verilog-A model
---------------

The model is an N-section ladder for each chain (``model/pr_section.va``) and the OTA as a
transconductor (``model/ota_model.va``), joined with C1, C2 and the OTA's input and output
capacitance. Both compile with OpenVAF and load into ngspice through OSDI. N is the number of
segments a chain in the core's netlist. The model bench reads it from ``cells/pr_block.spice``,
fails unless the core in the run's netlist and the wells of ``cells/pr_wells.spice`` give the same
count, and types the ladder's netlist out for it in its run folder (``turtau_model.spice``, beside
the fitted cards in ``params.spice``).
A section has the two groups of a segment back to back and an inner node m. With the gates at
m - vref and P_REF carrying Ibias at the same gate drive, a group with the drop v from its outer
terminal to m carries

   I = (r Ibias exp(v / (n phi_t)) + I_j) (1 - exp(-v / phi_t))

where r is the group's share of P_REF's specific current, n the slope factor and I_j the
saturation current of the group's inner p+ diffusions to its own well, which sits across the
channel and saturates at large drops. This is why the chain's resistance does not follow 1/Ibias
when hot. Each outer terminal has its n-well's leakage to the substrate and its capacitance, m has
a capacitance to ground and one to each outer terminal (the inner junctions). The bias input is a
node whose voltage is Ibias in pA, so a setting change is a step of one source.

The model carries its temperature in laws, not in fitted numbers. The channel term is r Ibias,
with P_REF's own junction leakage taken out of Ibias, over phi_t. I_j and each well's leakage
follow the kit's saturation laws, the pfet drain junction and the ps2nw diode with their own Eg and
XTI, scaled by the drawn areas and perimeters that ``cells/pr_core.spice``, ``pr_wells.spice`` and
``pr_block.spice`` hold. Two details of the kit's cards matter here. The well diode's sidewall has
no emission coefficient of its own, so it takes ngspice's default of 1 and rises faster with
temperature than the bottom. The pfet's junction perimeter leaves out the gate edge. Without both
the laws were 13 to 42% off the kit's diodes, and with them they agree within 0.2% from 27 to 70 C
(``tests/test_model_junction.py``).

The ``model`` bench (``model/bench.py``) fits only r, n and the node capacitances, once for each
process, from block runs of ``bias_core`` with ``pr_block`` (the extracted core and its well
diodes) and of ``amp_core`` at 27 C, at the corner's process and supply. It then judges the model's
corners at the four settings against the transistors' (the ``ac`` bench's deck) at temperatures the
fit never saw, 0 and 70 C at tt and the corner's own temperature elsewhere. The ladder's only input
there is Ibias, which a run of the bias block at that temperature gives. Every deck sets and
prints its temperature, and the bench fails when a run did not take it.

.. list-table:: Model against transistors, fc error in % from full to quarter (``signoff sim signoff/turtau.toml model``, extracted core)
   :header-rows: 1

   * - corner
     - judged at
     - full
     - half
     - third
     - quarter
   * - tt
     - 0 C
     - +5.57
     - +5.77
     - +5.87
     - +5.81
   * - tt
     - 70 C
     - -3.48
     - -4.10
     - -5.23
     - -6.82
   * - ss_cold
     - 0 C
     - +5.66
     - +5.72
     - +5.53
     - +5.66
   * - sf_cold
     - 0 C
     - +4.65
     - +4.83
     - +5.30
     - +5.10
   * - ff_hot
     - 70 C
     - -3.48
     - -3.98
     - -4.88
     - -6.22
   * - fs_hot
     - 70 C
     - -2.59
     - -2.52
     - -3.09
     - -4.30

The fit at tt gives r = 0.0391 and n = 2.00, I_j of 0.69 fA a group at 27 C and 81 fA at 70 C, and
39.8 fA from an inner well at 70 C. The model's full-setting corner at tt and 27 C is 1.553 Hz. At
0 C the model is about 5.6% high at every setting. Between 27 and 0 C the chain's resistance times
Ibias over phi_t changes by 3.4% on transistors, which a constant r cannot follow, and the follower
offset does not explain it (-1.4, -1.2 and -0.8 mV at 0, 27 and 70 C). When hot the error grows
towards the quarter setting, where the junctions carry the largest share.

Long record
-----------

``make record`` (``model/record.py``, outside CI, recorded and not judged) makes the model bench's
block runs and fit at tt for 27 C and for 70 C through ``signoff sim --at temp=...``, and runs two
transients on the model from its operating point. The recovery time is the time after the event
after which out stays within 10 mV (100 uV at the input) of its settled level, and a record that
still moves at its end fails.

.. list-table:: Long record (``make record``, model fitted once at 27 C to the extracted core at tt)
   :header-rows: 1

   * - event
     - out
     - recovery
   * - 300 mV step on the + electrode at 1 s, full setting, 27 C
     - clips 0.711 V above its baseline
     - 3.25 s
   * - full to quarter setting at 1 s, 70 C
     - moves by 0.15 mV at most
     - never leaves the band

The model's two ladders are identical, so its setting change shows only the common move of the two
OTA inputs (0.143 V, settling within 1 mV after 158 s). The step that real parts show comes from
the mismatch of the two chains and is measured on transistors by the ``setting_step`` bench: -3.5
to +2.4 uV at the five corners and -51 to +82 uV over 20 samples at tt and 70 C, input-referred.

Recovery on transistors
-----------------------

A 300 mV step on one electrode drives out to a rail. It stays there until chain n brings the -
input up to the + input (2.7 s at tt, 3.9 to 4.9 s at ss_cold). Out then returns to within 10 mV
of its operating point 0.9 to 1.3 s later (3.65 s after a +300 mV step at tt, 6.25 s after -300 mV
at ss_cold). Both inputs are still 0.13 to 0.28 V off at that moment, and they relax together with
(C1 + C2) R, so they take 28 to 40 s to come within 10 mV. After power-up, out settles 0.2 to 0.9 s
after a 1 ms ramp and 2.4 to 3.8 s after a 100 ms ramp. These are 60 s transients of the whole IP
with the extracted core, made by ``make records`` (``tools/records.py``, outside CI), and the
datasheet gives them at each corner. The model's offset step takes 3.25 s at tt against 3.65 s.

Input range over mismatch
-------------------------

The swing rows over the 20 samples at tt are not met: the shift spreads from -172.8 to -11.4 uV.
We tried three changes to the core in scratch copies, judged with the ``swing`` bench over the same
20 samples.

.. list-table:: Follower trials, shift over 20 samples at tt (uV)
   :header-rows: 1

   * - trial
     - nominal
     - samples
     - source
   * - drawn core (six segments, single-device followers)
     - -93.6
     - -172.8 to -11.4
     - extracted
   * - ideal followers, g = m - vref
     - -1.0
     - -91 to +109
     - schematic
   * - cascoded followers, six segments
     - -5.8
     - -134 to +132
     - schematic
   * - cascoded followers, nine segments, P_REF of 6 units
     - -6.3
     - -64 to +88
     - schematic
   * - the same, drawn
     - -43.3
     - -119 to +38
     - extracted

The cascoded follower puts a short device (0.5/0.5 um) on the strip of each of ND1 and ND2, with
its gate at vref for ND1 and at m for ND2. Both pairs then see the same drain voltage, so V_GS of
ND2 no longer moves with m, and the nominal shift falls from -72 to -6 uV on the schematic. What is
left over the samples is not the followers. It comes from the mismatch of each segment's two
groups, whose second-order terms no longer cancel, and it scales with the square of each group's
share of out's swing. Nine segments cut the spread by about (6/9)^1.5, as expected. Drawn, the
nine-segment core (DRC and LVS clean, 4906 um^2, the followers in two rows of p-well holes) adds
-37 uV of nominal shift, because the m lines' wiring capacitance, about 20 fF a node, turns the
chain into an RC line at 5 Hz. With the core's capacitors removed from the extracted netlist the
shift was -19 uV, and with only the m nodes' capacitors halved it was -30 uV. The same core gave
1.40 Hz at tt and quarter steps of 3.31 and 3.25 at ff_hot and fs_hot on the schematic, but its
inputs at the quarter setting sit 0.30 to 0.34 V under vcm when hot, over the plan's 0.25 V. It is
not the core of this sign-off, because the model has six sections and the nine-segment core had no
whole sign-off run. The next drawing of the core should shorten or shield the m lines.
