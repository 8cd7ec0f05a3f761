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
upstream group rises with the drop in either direction. P_REF is p = 6 parallel units with shared
drains. All of it is one leaf cell, ``pr_core``, typed out by ``cells/gen_pr.py``. With
S_ref / S_group = p k, eq. (1) of Tunable CMOS Pseudo-Resistors gives

    R_chain = N (2 phi_t / Ibias) p k = 9 x 3.03 GOhm x 18 = 491 GOhm at 17.1 pA and 27 C,

which with C2 = 0.2 pF and the real OTA gain gives fc = 1.38 Hz at tt in the ``ac`` bench
(``signoff sim signoff/turtau.toml ac --corner tt``, extracted core), inside the plan's 1.2 to
1.4 Hz. The drawn core alone, with 20 pA forced into vref, gives 439, 417 and 457 GOhm a chain at
tt, ss_cold and ff_hot (``signoff run signoff/pr_core.toml``, extracted), against 419 GOhm from the
formula.

N = 9 segments. The segment count trades two hot effects against each other. Each segment adds a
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
leakage. With single-device followers six three-unit segments were drawn first, since they kept
P_REF at eight units and the OTA inputs highest in the hot quarter setting and needed a third fewer
followers than nine. The followers' V_GS moved with m, though, and over mismatch the shift did not
hold (Input range over mismatch). The cascoded followers that cure this take the leakage drop's
extra headroom less hard, and nine segments shrink each group's share of out's swing, so the core
now has nine segments with P_REF of six units. A chain's eight inner wells are 11.1 um^2 each and
its end wells 5.6 um^2, 100 um^2 of well in all against 67 um^2 with six segments.

Each follower is ND1, a 0.5/20 um nfet with its gate at vref, under its cascode NC1 (0.5/0.5 um,
gate at vref, drain at g), and ND2, a 0.5/20 um nfet with its gate at m and its source and body at
g, under its cascode NC2 (0.5/0.5 um, gate at m, drain at vdd). ND1's drain then sits one V_GS of
NC1 under vref whatever m does, and ND2's drain one V_GS of NC2 above g, so neither V_GS moves with
m. ND1 carries what its V_GS = vref gives, and vref moves from 0.28 to 0.57 V across the corners,
so a follower carries 0.57 nA at tt, 0.98 nA at ss_cold, 13.9 nA at sf_cold, 0.20 nA at ff_hot and
17 pA at fs_hot. These are the core's supply current over its 18 followers, from an operating point
of each corner's model-bench chain deck (extracted core, full setting) with the core's vdd on a
source of its own and the corner's temperature, run by hand from the sign-off run's folder. The
plan's floor of 20 times the leakage into g is met everywhere (each g p-well leaks 0.19 pA at
70 C, so 3.9 pA), but its ceiling of 0.5 nA is missed at tt, ss_cold and sf_cold
(``signoff/pending``). The corners spread ND1's current 800-fold and the budget's window is
128-fold, so no width or length of ND1 meets it while its gate sits at vref. A third attempt
stacked ND1 on a diode-connected nfet of its own size (0.5/20 um), so that its current follows vref
with half the slope. In a scratch copy, on the schematic, with an operating point at each corner,
the followers then carried too little to hold g: the chains lost their operating point (the OTA
inputs fell to 0.005 to 0.019 V at ff_hot and fs_hot) and the source stopped at tt and the cold
corners, so no figure could be read. A follower current that tracks Ibias is left for the hot-end
mode.

Drawn core
----------

``layout/pr_core.py`` draws the core with gdstk and writes ``build/gds/pr_core.gds``
(``make layout``). The two chains are two mirrored columns of 0.42/1.5 um pfet units, chain p to
the left of the centre line and chain n to the right, with P_REF in one strip on the centre line
halfway down, between both chains' middle segments. Each column runs from its a end at the top to
its b end at the bottom, a row for each boundary node, so a gradient along the columns hits both
chains alike, and a row of shorted dummies at vdd spans both columns above and below. Each group of
three units is a single strip of diffusion whose inner diffusions are left bare, so a group has
contacts only at its two ends. Every port is labelled on metal in the top cell. The plot in
``doc/plots/pr_core.png`` is made by ``layout/plot_pr_core.py`` (``make layout-plot``).

Each column's followers sit beside it, in a deep n-well at vdd of their own: one row of two p-well
holes a segment, level with that segment's band. One hole holds ND2 and its cascode NC2 on one
strip with its p-well at g, the other ND1 and NC1 with its p-well at vss. A segment's two groups
face each other across the n-well gap of its band, with both combs (g) and both middle ends (m) in
it. m leaves the band on metal 1 straight to ND2's gate beside it. It runs between the segment's
two g lines on metal 1, under a g plate on metal 2 and over a g plate on li, and a g poly plate
joins both combs under m's li, so nearly all of m's wiring capacitance is to its own g, which
follows m. The hole has a p-tap rail along each side, and poly shields at g lie just outside
ND2's hole. The m lines are short (no longer than the gap from the band to the hole), never run
beside another m line and never cross to the other chain. ``tools/mcap.py`` splits each m node's
extracted capacitance by what it couples to:

.. list-table:: Wiring capacitance of each m node, fF (``tools/mcap.py`` on the extracted netlist)
   :header-rows: 1

   * - core
     - total
     - own g
     - vss, vdd, vref
     - other m, same chain
     - other chain
   * - six segments, m lines side by side to one follower row
     - 21 to 25
     - (not split)
     - (not split)
     - 3 to 7
     - up to 3.4
   * - nine segments, shielded by g (drawn)
     - 6.28 to 6.29
     - 5.94
     - 0.26 to 0.29
     - 0.02 to 0.05
     - 0.00

Every boundary node of a chain has its own n-well, and the two groups that meet at an inner node
share that node's well, one strip above the other. Each well is tapped by an n+ tap butted against
its strip's outer contact, which ties the well to the group's outer terminal without a separate
tap row.

.. list-table:: Wells as drawn (printed by the layout script)
   :header-rows: 1

   * - well
     - area (um^2)
     - perimeter (um)
     - area in the six-segment core (um^2)
   * - chain end (pa, pb, na, nb)
     - 5.59
     - 15.00
     - 5.59
   * - shared inner node (pn1 to pn8, nn1 to nn8)
     - 11.12
     - 16.66
     - 11.12
   * - P_REF (vref)
     - 10.85
     - 27.52
     - 13.84
   * - follower p-well (each of 36, one for ND2 and NC2, one for ND1 and NC1)
     - 37.33
     - 48.30
     - 27.66 (24, one a device)
   * - deep n-well (one a column)
     - 1304.8
     - 150.3
     - 1236.3 (one for all)

The 0.84 um minimum n-well width sets the height of an end well. A p-well is a hole in the n-well,
tapped at both ends, because a 20 um device cannot keep every n-diffusion within 15 um of a single
p-tap, and along both sides by the tap rails. The deep n-well needs 1.03 um of enclosure around
the holes and 4.5 um of spacing to the chain wells. Two holes of a row keep 0.86 um end to end,
because Magic grows each hole's taps and closes gaps of up to 0.84 um when it paints the p-well.

At a strip's outer end a dummy transistor closes the strip with its gate, source and drain tied to
the outer node, so LVS drops it. At the middle end there is no dummy transistor, which would add a
stub of p+ junction at m that leaks across its group when hot (in the first drawing it raised the
extracted fc at ff_hot by 16% and dropped the tuning ratio to 2.21). A dummy poly finger lies
beside the diffusion there instead, joined to the comb, so that g and not m lies beside m's
contact.

``cells/gen_pr.py`` imports the script's well geometry to type out the n-well, p-well and deep
n-well diodes in ``pr_wells`` and ``pr_block``, which no MOS model or extraction holds. The
extraction carries the wire loads that used to be estimated. ``signoff/pr_core.toml`` checks the
core in Magic's and KLayout's DRC, netgen's LVS and the capacitance-only extraction (area
4659.6 um^2, against 3931 um^2 with six segments), and holds one chain's small-signal resistance
at 20 pA into vref to 200 to 1590 GOhm, the range in which C2 = 0.2 pF keeps 1/(2 pi R C2) inside
0.5 to 4 Hz.

The extraction moves the swing bench's shift at tt by +0.7, -1.7, -9.1 and -11.1 uV at 5, 10, 30
and 100 Hz: -17.8, -22.1, -38.3 and -43.6 uV with the extracted core against -18.5, -20.5, -29.3
and -32.5 uV on the schematic (``signoff sim signoff/turtau.toml swing --corner tt --samples 0
--at frequency=5,10,30,100``, with and without ``--schematic``). That is inside the 20 uV that the
drawing is held to. In the nine-segment trial drawn before the shielding the m lines' wiring cost
37 uV at 5 Hz, and on the six-segment core the shift grew to -458 uV at 100 Hz (Input range across
the band). fc at tt is 1.38 Hz with the extracted core (``ac`` bench) against 1.40 Hz on the
schematic of the nine-segment trial.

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

.. list-table:: Window at the full setting (``ac`` bench in ``signoff run signoff/turtau.toml``, extracted core; the bias probe reads ND1's drain and g of all 18 followers)
   :header-rows: 1

   * - corner
     - vref (V)
     - floor (V)
     - ceiling (V)
     - vcm (V)
     - OTA inputs, full / quarter (V)
     - smallest ND1 V_DS / smallest g (V)
   * - tt
     - 0.440
     - 0.55
     - 1.58
     - 1.044
     - 1.044 / 1.044
     - 0.067 / 0.604
   * - ss_cold
     - 0.511
     - 0.62
     - 1.40
     - 0.940
     - 0.939 / 0.939
     - 0.051 / 0.429
   * - ff_hot
     - 0.325
     - 0.43
     - 1.76
     - 1.148
     - 1.059 / 0.845
     - 0.086 / 0.735
   * - fs_hot
     - 0.275
     - 0.39
     - 1.40
     - 0.940
     - 0.838 / 0.596
     - 0.065 / 0.564
   * - sf_cold
     - 0.567
     - 0.68
     - 1.76
     - 1.148
     - 1.148 / 1.148
     - 0.085 / 0.581

The ``swing`` bench runs the stated tone at 5, 10, 30 and 100 Hz for 1.2 s from the operating
point, six windows of 0.2 s that hold whole cycles at every tone, and measures the last one. It
fails when the means of the last two windows differ by more than 10 uV at the input, so an
unsettled mean is never judged. ``shift_uv`` is out's mean less its operating-point value, divided
by the gain at 100 Hz. ``gain_error_db`` compares the tone's fitted gain with the small-signal gain
at the tone from the same run, because the high-pass corner already moves the gain at 5 Hz by a
few tenths of a dB. The gain row catches clipping, which the DC loop hides from the mean.

.. list-table:: Shift of out's mean in uV at the input, 5 / 10 / 30 / 100 Hz, extracted core (``signoff sim signoff/turtau.toml swing --corner C --samples 0 --at frequency=5,10,30,100``; rows -100 to 100 uV)
   :header-rows: 1

   * - corner
     - tone (mV)
     - shift (uV)
     - worst gain error (dB)
   * - tt
     - 5
     - -17.8 / -22.1 / -38.3 / -43.6
     - -0.062
   * - ss_cold
     - 4
     - -34.8 / -39.2 / -48.8 / -50.0
     - -0.047
   * - ff_hot
     - 5
     - -14.6 / -18.6 / -63.2 / **-152.1**
     - -0.022
   * - fs_hot
     - 4
     - -25.3 / -46.9 / **-187.4** / **-539.7**
     - -0.056
   * - sf_cold
     - 5
     - -32.9 / -37.9 / -49.0 / -48.8
     - -0.034
   * - fs, 1.98 V, 70 C
     - 5
     - -33.0 / -64.4 / **-266.2** / **-736.5**
     - -0.021
   * - ss, 1.98 V, 0 C
     - 5
     - -40.1 / -45.3 / -58.7 / -58.6
     - -0.035

The gain rows are met everywhere, within 0.07 dB. The shift is met at tt and at every cold point
at every tone, and missed hot at 30 and 100 Hz (bold, listed in ``signoff/pending``). At tt and
cold the rest of the shift comes from the chain itself. When hot, the well leakage holds the
feedback chain off zero drop, so the tone raises the chain's mean current on its exponential
characteristic, and with three seven-unit segments this gave -256 uV at ff_hot at 5 Hz. Shorter
groups and more segments cured that at 5 Hz. What is left hot grows with the tone's frequency and
is the followers' (Input range across the band).

Leakage at 70 C
---------------

The kit's ps2nw diode leaks 0.67 fA at 27 C and 0.29 pA at 70 C from a 23 x 8 um well at 0.9 V,
against 84 fA measured for the same well in the reference design at its highest temperature
(Tunable CMOS Pseudo-Resistors, Section IV). Our wells are smaller, 5.6 um^2 at the chain ends and
11.1 um^2 where two groups merge (as drawn), and each leaks 31.5 and 39.8 fA at 70 C (model bench
block run at ff_hot), since their perimeter leaks as much as their area. The leakage flows out
of every well node into the substrate, so both chains drop from their driven ends towards the
OTA inputs. Because both inputs drop alike and out follows vcm, it shows as a common-mode shift
of the inputs. At the full setting it is 0.089 V at ff_hot and 0.102 V at fs_hot, but at the
quarter setting 0.303 and 0.344 V (fs_hot: 0.596 V against vcm at 0.940 V; ``ac`` bench,
extracted core), over the plan's 0.25 V. Nine segments have 16 inner wells against 10 with six
segments, which gave 0.18 and 0.20 V. The OTA still works there (every row of the ``ac`` bench is
met at both hot corners), and the margin is left to the hot-end mode (``signoff/pending``).

The p+ junctions inside each group conduct 0.7 to 1.6 pS into their own well at 70 C, more than a
group's channel at the quarter setting. They are the reason for the short units with uncontacted
inner diffusions. Ibias loses current to leakage on its way into P_REF. P_REF's drain junctions and
its n-well draw from vref (0.110 and 0.058 pA at ff_hot in the quarter setting), while the drain
junction of the mirror's output feeds it (0.071 pA), so the currents do not add. What counts is the
net current that P_REF's channel lacks against a quarter of the source's current: 0.174 pA (3.6%)
at ff_hot and 0.181 pA (4.2%) at fs_hot (``ibias_leak`` bench, ``make datasheet-runs``, extracted
core), inside the plan's 0.25 pA. The six-segment core's eight P_REF units lost 0.22 to 0.23 pA.
The full over quarter corner ratio at 70 C is 3.30 at ff_hot, 3.24 at fs_hot and 3.10 at
ss, 1.62 V and 70 C (``ac`` bench, extracted core), against 3.20, 3.16 and 3.01 with six segments,
so the quarter step is inside 4 within 20% at both hot corners.

Corner over temperature and mismatch
------------------------------------

With the flattened source, fc at the full setting stays within a factor of 1.18 from 0 to 70 C at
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
     - 1.51
     - 1.38
     - 1.34
     - 1.37
     - 1.13
   * - ss_cold
     - 1.13
     - 1.07
     - 1.06
     - 1.09
     - 1.07
   * - ff_hot
     - 2.01
     - 1.79
     - 1.70
     - 1.72
     - 1.18
   * - fs_hot
     - 1.67
     - 1.53
     - 1.49
     - 1.50
     - 1.12
   * - sf_cold
     - 1.36
     - 1.25
     - 1.21
     - 1.24
     - 1.13

Over the 20 mismatch samples at tt fc lies between 1.16 and 1.55 Hz, with sigma(ln fc) = 0.081
(``hp_corner_mismatch`` in ``signoff run signoff/turtau.toml``, ``ac`` bench, nine-segment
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

We did not run the budget again for the six-segment or the nine-segment core, whose 20 samples
give a sigma(ln fc) of 0.097 and 0.081 against 0.100 for the three-segment core. The chain to vcm does not move fc at
all in this budget, so only the feedback chain's devices count. P_REF was the largest term by far
in the three-segment core. It is now six 0.42/1.5 um units, and quadrupling its area would cut its
share by four, at the cost of a larger drawn core.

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
current ``isrc_pa``, ``vref_v``, the OTA input levels, the smallest drain voltage of the 18 ND1
devices (``nd1_vds_min_v``) and the lowest g (``g_min_v``) from its first operating point
(``benches/bias_probe.inc``). Measurements are made by ``tools/measure.py`` from the
vectors that each deck writes.

The start-up time is the time after which the SBCS output current stays within 10% of its
operating-point value at the same corner. An overshoot counts until it has come back into that
band, so the injector's kick (164 nA at tt in the sign-off run, printed as ``isrc_peak_pa``) is not
taken for a start. The run lasts 300 ms, long enough for the 23 to 43 ms that the source takes and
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

At tt the kit alone gives 5.03 uVrms from 1 Hz to 1 kHz, the + chain adds 1.44 uVrms (508 GOhm)
and the - chain 1.44 uVrms (508 GOhm), and the total is 5.43 uVrms (``signoff run
signoff/turtau.toml``, extracted nine-segment core).

Crossings
---------

The five corners leave out some combinations that the specification's ranges allow. We ran each
once outside CI with ``python3 tools/crossings.py`` (``make crossings``), which writes a
configuration with the extra corners and the open-electrode loop bench under ``build/crossings``
and records every command and figure line there. All runs use the extracted core. ss at 1.62 V and
0 C is the ss_cold corner itself and is judged in CI.

.. list-table:: Crossing runs (``make crossings``, nine-segment extracted core; every row of the ``ac`` and ``startup`` benches met)
   :header-rows: 1

   * - point
     - fc full (Hz)
     - full over quarter
     - gain (dB)
     - fh (Hz)
     - t_on (ms)
   * - ff, 1.62 V, 70 C (``--corner ff_hot --at vdd=1.62``)
     - 1.65
     - 3.27
     - 39.50
     - 1759
     - 40.6
   * - ff, 1.98 V, 0 C, 20 samples (``--corner ff_hot --at temp=0 --samples 20``)
     - 1.64 to 2.25 (2.01 nominal)
     - 3.90 to 4.07 (3.99 nominal)
     - 39.52 nominal
     - 1926 nominal
     - not run
   * - ss, 1.62 V, 0 C with res and cap low
     - 1.44
     - 3.95 (3.10 at 70 C)
     - 39.47
     - 1934
     - 38.8
   * - ff, 1.98 V, 70 C with res and cap high
     - 1.35
     - 3.29
     - 39.55
     - 1773
     - 28.1

The quarter step at ff, 1.62 V and 70 C is 3.27, against the 3.16 of the six-segment core at the
same point and the 3.2 that the row needs, and 3.29 at ff_hot with res and cap high (3.19 before);
the half and third steps are met at every crossing point. The quarter step is smallest at fs_hot
(3.24, sign-off run), where the well leakage at 70 C takes most from the quarter setting.

Over the 20 samples at ff, 1.98 V and 0 C, sigma(ln fc) is 0.088 and the highest fc is 2.25 Hz,
under the 4 Hz limit. The nominal fc there (2.01 Hz) lies above ff_hot's 1.72 Hz, so the core still rises
when cold, but far less than the first cut (3.06 Hz nominal at the same point).

With the - side electrode open (1 GOhm of leakage and 20 pF of lead to vss in place of the skin
model, ``benches/loop_open.sp``), C1 sees the lead in series and the feedback factor about doubles.
The loop's unity-gain frequency rises from 1.61 to 3.08 kHz at tt and from 1.53 to 2.75 kHz at
ff_hot, and the phase margin falls from 87.0 to 80.6 deg at tt and from 86.6 to 81.0 deg at
ff_hot, well above 45 deg (``loop`` bench of the sign-off run against ``loop_open``).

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

.. list-table:: Model against transistors, fc error in % from full to quarter (``signoff sim signoff/turtau.toml model``, extracted nine-segment core, nine sections a ladder)
   :header-rows: 1

   * - corner
     - judged at
     - full
     - half
     - third
     - quarter
   * - tt
     - 0 C
     - +3.52
     - +3.22
     - +3.25
     - +3.00
   * - tt
     - 70 C
     - -3.93
     - -3.99
     - -4.93
     - -6.59
   * - ss_cold
     - 0 C
     - +4.35
     - +4.01
     - +3.63
     - +3.69
   * - sf_cold
     - 0 C
     - +3.98
     - +3.37
     - +3.29
     - +2.95
   * - ff_hot
     - 70 C
     - -3.85
     - -3.80
     - -4.41
     - -5.77
   * - fs_hot
     - 70 C
     - -3.23
     - -2.50
     - -3.19
     - -4.38

The fit at tt gives r = 0.0534 and n = 2.00, I_j of 0.70 fA a group at 27 C and 82 fA at 70 C, and
39.8 fA from an inner well at 70 C. The model's full-setting corner at tt and 27 C is 1.388 Hz
(transistors 1.384 Hz). At 0 C the model is 3.0 to 4.4% high at every setting and corner, and at
70 C 2.5 to 6.6% low, most at the quarter setting, where the junctions carry the largest share. A
constant r cannot follow the small change with temperature of the chain's resistance times Ibias
over phi_t on transistors.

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
     - 3.78 s
   * - full to quarter setting at 1 s, 70 C
     - moves by 0.08 mV at most
     - never leaves the band

The model's two ladders are identical, so its setting change shows only the common move of the two
OTA inputs (0.244 V, settling within 1 mV after 201 s). The step that real parts show comes from
the mismatch of the two chains and is measured on transistors by the ``setting_step`` bench
(``signoff run signoff/turtau.toml``, extracted nine-segment core): -8.4 to -0.1 uV at the five
corners, input-referred, but -220.3 to +150.6 uV over the 20 samples at tt and 70 C, where 5
samples lie outside the 100 uV row (listed in ``signoff/pending``). The six-segment core gave -3.5
to +2.4 and -51 to +82 uV. The step is the change, from full to quarter, of the difference between
the two chains' leakage drops, so it grows with the drop at the quarter setting. In the worst sample
(sample 2, rerun by hand with its operating points printed) chain p drops 0.110 V at the full
setting and 0.357 V at the quarter, chain n 0.098 and 0.324 V: the chains differ by 10 to 12%, and
the quarter setting's larger drop turns that into 20.9 mV at out. The nine-segment core's larger
hot drop (Leakage at 70 C) is the cause, and a smaller drop, the aim of the hot-end mode, is the
cure.

Recovery on transistors
-----------------------

A 300 mV step on one electrode drives out to a rail. It stays there until chain n brings the -
input up to the + input (3.0 to 3.3 s at tt, 4.2 to 5.5 s at ss_cold). Out then returns to within
10 mV of its operating point 1.0 to 1.5 s later (3.97 s after a +300 mV step at tt, 7.01 s after
-300 mV at ss_cold). Both inputs are still 0.17 to 0.20 V off at that moment, and they relax
together with (C1 + C2) R, so they take 32 to 44 s to come within 10 mV. After power-up from a
discharged start (every capacitor at 0 V, the electrodes and vcm applied as the supply ramp starts,
full setting), out settles 0.26 to 0.88 s after a 1 ms ramp and 2.2 to 4.2 s after a 100 ms ramp.
With the electrodes or vcm at their levels before vdd comes up, C1 is charged at the start and C1
and C2 must charge through the chains, so out can take seconds longer (an estimate from the charge,
since that start is not recorded).
These are 60 s transients of
the whole IP with the nine-segment extracted core, made by ``make records`` (``tools/records.py``,
outside CI), and the datasheet gives them at each corner. The model's offset step takes 3.78 s at
tt against 3.97 s (``make record``).

Input range over mismatch
-------------------------

On the six-segment core with single-device followers the shift at 5 Hz spread from -172.8 to
-11.4 uV over the 20 samples at tt. We tried three changes to the core in scratch copies, judged
with the ``swing`` bench at 5 Hz over the same 20 samples, and drew the last of them.

.. list-table:: Follower trials, shift at 5 Hz over 20 samples at tt (uV)
   :header-rows: 1

   * - trial
     - nominal
     - samples
     - source
   * - six segments, single-device followers (drawn before)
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
   * - the same, first drawing (m lines side by side)
     - -43.3
     - -119 to +38
     - extracted
   * - the same, m shielded by its own g (drawn)
     - -17.8
     - -80.4 to +63.0
     - extracted

The cascoded follower puts a short device (0.5/0.5 um) on the strip of each of ND1 and ND2, with
its gate at vref for ND1 and at m for ND2. Both pairs then see the same drain voltage, so V_GS of
ND2 no longer moves with m, and the nominal shift falls from -72 to -6 uV on the schematic. What is
left over the samples is not the followers. It comes from the mismatch of each segment's two
groups, whose second-order terms no longer cancel, and it scales with the square of each group's
share of out's swing. Nine segments cut the spread by about (6/9)^1.5, as expected. The first
drawing of the nine-segment core added -37 uV of nominal shift through the m lines' wiring
capacitance, about 20 fF a node. Shielded by g, the drawn core's 5 Hz row is met over the 20
samples (``signoff sim signoff/turtau.toml swing --corner tt --at frequency=5``, extracted core).

At 100 Hz, the worst tone at tt, it is not. Over the same 20 samples the shift spreads from -218.6
to +241.7 uV and 8 samples lie outside 100 uV (``--at frequency=100``, extracted core), against
-43.6 uV nominal. At 100 Hz the chain of 56 GOhm segments (508 GOhm a chain at tt) with a few fF at
each node is an RC line, so the first segments carry most of out's swing, and their groups' mismatch
counts with the square of that share. Longer lines of smaller segments or larger units would shrink
it.

We made three attempts at 100 Hz in scratch copies of the project, each judged on the schematic
over the same 20 samples at tt (``signoff sim signoff/turtau.toml swing --corner tt --schematic
--at frequency=100``), against the drawn core's own schematic. The first two put a MIM capacitor
(``sky130_fd_pr__cap_mim_m3_1``) across each segment of both chains, between its two boundary
nodes, so that out's swing divides evenly between the segments at 100 Hz as it does at 5 Hz,
whatever the nodes' capacitance to the substrate. The third also gives each unit four times the
gate area at the same W/L, which halves each group's mismatch.

.. list-table:: Attempts at 100 Hz, shift over 20 samples at tt on the schematic (uV)
   :header-rows: 1

   * - attempt
     - nominal
     - samples
     - sigma
     - outside 100 uV
   * - the drawn core's schematic (nine segments, 0.42/1.5 um units)
     - -32.5
     - -200.2 to +151.1
     - 85.0
     - 5
   * - (1) 50 fF (5 x 5 um) across each segment
     - -20.1
     - -138.7 to +83.2
     - 62.5
     - 3
   * - (2) 150 fF (8.66 x 8.66 um) across each segment
     - -9.7
     - -103.1 to +60.7
     - 43.4
     - 1
   * - (3) 50 fF across each segment and 0.84/3.0 um units, P_REF alike
     - -20.6
     - -77.7 to +27.6
     - 29.4
     - 0

The capacitors cut the spread as they grow, as the even division predicts, but 150 fF still leaves
one sample at -103.1 uV. Attempt (3) meets the row on the schematic, but it is not drawn: a unit of
0.84/3.0 um makes each inner well 28.0 um^2 with a 27.3 um perimeter, against 11.1 um^2 and
16.7 um, from the layout script with those sizes, so the chains' leakage when hot, and with it the
drop at the quarter setting that already misses its budget (``budget_vleak_quarter_hot``), would
roughly double. The capacitors and larger units are therefore left for the core of the hot-end
mode, which sets the leakage budget anew, and the row stays in ``signoff/pending`` with the drawn
core's figure. A capacitor stack of 150 fF a segment adds 16.7 fF across each C2 (194 fF), which
would lower the gain by 0.7 dB and fc by 8%, so C2 would shrink with it.

Adding the capacitors left every other device's mismatch as it was (each sample's vref is the same
to 1 uV), so attempts (1) and (2) compare with the drawn core's schematic sample by sample; in
sample 3 the shift stayed at -138 uV with 50 fF and fell to -65 uV with 150 fF. A run with the OTA
replaced by an ideal one could not be compared that way: it redrew the mismatch of the other
blocks too (sample 3's vref moved from 0.4357 to 0.4425 V). By spread alone, with 50 fF across
each segment and the ideal OTA, the 20 samples gave -120.3 to +168.6 uV (3 outside 100 uV, ngspice
on copies of attempt (1)'s run folders), against -138.7 to +83.2 uV with the OTA, so the OTA does
not set the spread. That run is not counted as an attempt.

Input range across the band
---------------------------

On the six-segment core the shift grew with the tone's frequency: -93.6, -272.0 and -458.0 uV at
5, 30 and 100 Hz at tt with the extracted core, against about -72, -88 and -69 uV on the
schematic. We took it apart on the extracted netlist in scratch copies (``swing`` bench at tt):

.. list-table:: Six-segment core, shift at 5 / 30 / 100 Hz at tt (uV), extracted netlist edited
   :header-rows: 1

   * - extracted netlist
     - shift (uV)
   * - as extracted
     - -93.6 / -272.0 / -458.0
   * - the m nodes' capacitors removed
     - -73.4 / -93.9 / -86.5
   * - every wiring capacitor removed
     - (not run) / (not run) / -72.6
   * - only the capacitors from m to another m kept
     - (not run) / (not run) / -300.6
   * - only the capacitors from m to the fixed nets kept
     - (not run) / (not run) / -335.6

With the m nodes' capacitors removed the extracted shift falls to the schematic's, so the m lines'
coupling, both to each other and to the fixed nets, was the cause. A capacitor at m carries the
signal current of m's swing into a node that does not follow it, and the follower then drives the
gates from a node that lags. The drawn nine-segment core runs each m line short, from its segment
straight to its own follower, shielded by its own g (Drawn core), and its extracted shift stays
within 11.1 uV of the schematic's at every tone at tt.

When hot it still grows with frequency, and faster with the extracted core than on the schematic:
at fs_hot -25.3, -46.9, -187.4 and -539.7 uV at 5, 10, 30 and 100 Hz (schematic -24.1, (not run),
-117.5 and -337.6 uV), at ff_hot -152.1 uV at 100 Hz (schematic -120.5), and at fs, 1.98 V, 70 C
-736.5 uV (schematic -467.3). It follows the follower's current against the load at g. ND1's gate
is at vref, 0.275 V at fs_hot, where it carries about 17 pA, and g carries the 22 fF of ND2's and
NC2's p-well to the deep n-well, the gates of its segment's six units and now also the 6 fF of m's
shield. With the g p-wells' diodes removed from the schematic the fs_hot shift at 100 Hz fell from
-338 to -86 uV, and with ideal followers to -62 uV. At 17 pA and some 60 fF at g the follower's
small-signal bandwidth is still near 1 kHz, so how its lag of a few degrees at 100 Hz becomes a
mean shift of this size is not yet worked out; the runs only show that more current against less
capacitance at g cures it. We made three attempts on the schematic
at fs_hot at 100 Hz (1.62 V / 1.98 V), in scratch copies:

.. list-table:: Follower attempts, shift at fs_hot and 100 Hz, 1.62 V / 1.98 V (uV, schematic)
   :header-rows: 1

   * - followers
     - shift (uV)
   * - 0.5/20 um, cascoded (drawn)
     - -338 / -467
   * - four in parallel a follower
     - -149 / -216
   * - ND1 and ND2 at L = 5 um, p-well 9.7 um^2 (L = 10 um: -168 / -234)
     - -142 / -198
   * - bound: the g p-wells' diodes removed
     - -86 / -124
   * - bound: ideal followers, g = m - vref
     - -62 / -94

More follower current helps, but a follower that carries enough at fs_hot carries far too much
cold, because ND1's current follows vref, which moves from 0.28 to 0.57 V across the corners
(a follower carries 17 pA at fs_hot and 13.9 nA at sf_cold, Pseudo-resistor chain). The cure is a follower current that tracks Ibias rather than vref, which needs a
bias line of its own into the core and a cascode bias to go with it. It belongs with the hot-end
mode, which redraws the core, and the hot rows at 30 and 100 Hz are listed in ``signoff/pending``
until then.
