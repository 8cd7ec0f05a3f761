turtau design note
==================

turtau is a capacitive-feedback band-pass amplifier with C1/C2 = 20 pF / 0.2 pF. Each OTA input
has C1 to its electrode and C2 with a pseudo-resistor chain to its reference, vcm on the + side and
out on the - side, as in the two-chain filter of Tunable CMOS Pseudo-Resistors, Section IV. The
chains set the high-pass corner. They are biased by a self-biased current source (SBCS) whose
current follows the PMOS sheet specific current I_SH, divided by 1 to 4 in a PMOS mirror, and turned
into a floating gate drive by P_REF and a follower pair in each segment.

Every figure in this note comes from an ngspice run of the schematic with the kit's models, the
well diodes of ``pr_wells`` and the estimated wire loads. The block figures were taken in block
testbenches while the cells were sized (not committed). The whole-IP figures are from
``signoff sim signoff/turtau.toml BENCH --corner CORNER --samples 0`` and from the sign-off run that
the README reports.

Sheet specific current and unit devices
---------------------------------------

``tools/gmid.py`` sweeps each unit device at |V_DS| = 0.9 V and writes the gm/ID tables in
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
     - pr_seg, P_REF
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

In the reference's 180 nm process eq. (5) gives V_DD - V_Y = ln 9 phi_t = 2.2 phi_t. On this kit
a P7-P8 pair at 20 pA a unit gave 3.3 phi_t, because of the second subthreshold slope. P7 and P8
are therefore 32 and 8 parallel units (about 0.6 pA a unit), which brings the pair to 2.67 phi_t
at tt. Eq. (7) with that voltage gives i_f5 = 26, inside the 10 to 30 window, and with
I_SH = 36.5 nA about 100 series units for S5 = 12 I_B / (I_SH i_f5). The count was trimmed in
simulation to 92 series units each for P5 and P6, which gives I_B = 20.1 pA at tt.

.. list-table:: SBCS operating point (block testbench)
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - I_B (pA)
     - 20.1
     - 18.7
     - 22.6
     - 19.1
     - 25.5
   * - SBCS supply (pA)
     - 298
     - 279
     - 336
     - 284
     - 378

Over temperature at tt the current does not follow I_SH: 25.1, 20.1 and 19.4 pA at 0, 27 and
70 C. The model's P7-P8 voltage shrinks in units of phi_t as it heats, and P5-P6 follows. The
corner over temperature still stays within the locked factor of 3 (``tempco`` gives 1.48 at tt),
but this is the largest term in it.

The source has a zero-current state. Its start-up senses the loop with PSENSE, a one-unit copy
of P7 that pulls the node ``sense`` up once the source runs, against NBLEED, an nfet whose gate is
at vss. While ``sense`` is low the injector XPINJ pushes current through P3C into the NMOS bank.
The 0.46 pF MIM capacitor on ``sense`` holds it low through the supply ramp. The sense path also
acts at DC, so the operating point lands on the running state at every corner. Once the source
runs the injector is off, leaking 0.6 fA at 27 C and 0.071 pA at 70 C.

Every NMOS of the bank is two series units and P3C holds P3's drain near 0.8 V. Both keep
leakage at 70 C from restarting a stopped source quickly. With the injector tied off (the planted
start-up fault) the source stays under 0.01 pA at tt, ss_cold and sf_cold, but restarts by itself
after 0.66 s at ff_hot and about 1 s at fs_hot.

Tuning mirror and decoder
-------------------------

``tune_mirror`` has four diode-connected input units and one output unit, all bias units. A
deselected unit's gate goes to vdd and a selected one's to iin, through PMOS switches, so no
switch junction sits on iout. The decoder turns sel1 sel0 into the thermometer code from kit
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

In its block testbench the mirror gives 1.032, 0.518, 0.346 and 0.260 of iin at tt, within 1% of
the ideal steps relative to the full setting. Its leakage into iout at 70 C is 0.077 pA. Note
that the kit's standard-cell netlists carry no junction areas, so the decoder's own junction
leakage is missing from every figure.

Pseudo-resistor chain
---------------------

A segment (``pr_seg``) is two back-to-back groups of k = 7 series units, each group's n-well at its
outer terminal. Its follower (``fvref_fol``) senses the middle node m and drives g = m - vref, so
the gate drive of the upstream group rises with the drop in either direction. P_REF is p = 8
parallel units with shared drains. With S_ref / S_group = p k, eq. (1) of Tunable CMOS
Pseudo-Resistors gives

    R_chain = N (2 phi_t / Ibias) p k = 3 x 2.59 GOhm x 56 = 434 GOhm at 20 pA and 27 C,

which with C2 = 0.2 pF and the real OTA gain gives fc = 1.60 Hz at tt in the ``ac`` bench.

N = 3 segments. Each extra segment adds a well and its perimeter leakage. At ff_hot in the quarter
setting, with nine-unit groups, N = 3 gave V_leak = 173 mV, N = 5 gave 416 mV and N = 9 gave
776 mV or lost the followers. The seven-unit groups then cut the wells' leakage and the inner p+
junctions that shunt the channel when hot (see ``doc/failures.rst``). The two internal wells of a
chain are 27.4 um^2 each, about 40 fF together at the operating point, well under the 0.15 pF
budget, so the chain stays close to a lumped resistor (``peak_db`` is 0.2 dB).

The followers are one nfet unit each (ND1 and ND2 identical, isolated p-wells, body at source).
They draw 0.55 nA each at tt, 0.97 nA at ss_cold and 12 nA at sf_cold, over the 0.5 nA budget of
the plan, because vref moves from 0.27 to 0.57 V across the corners and ND1 sits near threshold.
The six followers still take under 75 nA at sf_cold, and at fs_hot a follower carries 28 times its
g-node leakage.

Operating point
---------------

vref is P_REF's source-gate voltage. Every chain node must stay at or above vref plus ND1's
saturation voltage (about 0.11 V), and the OTA inputs must stay where the pfet_01v8_lvt pair keeps
its tail saturated.

.. list-table:: Full setting, from the ``ac`` bench on the schematic
   :header-rows: 1

   * - corner
     - vref (V)
     - follower floor (V)
     - OTA inputs, full (V)
     - OTA inputs, quarter (V)
     - smallest ND1 V_DS (V)
   * - tt
     - 0.436
     - 0.55
     - 0.850
     - 0.849
     - 0.415
   * - ss_cold
     - 0.510
     - 0.62
     - 0.850
     - 0.849
     - 0.34
   * - ff_hot
     - 0.320
     - 0.43
     - 0.795
     - 0.714
     - 0.48
   * - fs_hot
     - 0.269
     - 0.38
     - 0.789
     - 0.701
     - 0.53
   * - sf_cold
     - 0.570
     - 0.68
     - 0.850
     - 0.850
     - 0.28

vcm is 0.85 V, fed by the bench through 10 kOhm. The OTA keeps more than 65 dB of gain with its
inputs from 0.6 to 0.85 V at every corner, so the drop of up to 0.15 V at the hot quarter setting
stays inside the window. vref is lower than the 0.45 to 0.6 V that the plan expected for long
units, because the pseudo-resistor unit is short and P_REF runs at about 9 pA per square.

Signal swing at out is the open point of the window (second review, S4). out is the driven end of
the feedback chain, so a large negative excursion pulls the first segment's middle node towards the
follower floor. At sf_cold the floor is 0.68 V, 0.17 V under vcm, which is 1.7 mV at the input. The
full-range tone at ss_cold and sf_cold that would show the shift of out's mean has not been run
yet, so the input range of this cut is not stated as met.

Leakage at 70 C
---------------

The kit's ps2nw diode leaks 0.67 fA at 27 C and 0.29 pA at 70 C from a 23 x 8 um well at 0.9 V,
against 84 fA measured for the same well in the reference design at its highest temperature
(Tunable CMOS Pseudo-Resistors, Section IV). Our wells are smaller, 18.7 um^2 at the chain ends and
27.4 um^2 where two groups merge, so each leaks roughly 30 to 45 fA when hot. The leakage flows out
of every well node into the substrate, so both chains drop from their driven ends towards the
OTA inputs. Because both inputs drop alike and out follows vcm, it shows as a common-mode shift
of the inputs, 0.15 V at most (fs_hot, quarter setting), under the 0.25 V budget.

The p+ junctions inside each group conduct 0.7 to 1.6 pS into their own well at 70 C, more than a
group's channel at the quarter setting. They are the reason for the short units with uncontacted
inner diffusions. The leakage into Ibias is P_REF's drains and well (0.19 pA at ff_hot in the
quarter setting) plus the mirror's output drain (0.077 pA), about 0.27 pA in all, slightly over the
0.25 pA budget of the plan. The full over quarter corner ratio at 70 C is 2.35 at ff_hot and 2.28
at fs_hot.

OTA
---

The OTA is a symmetrical three-mirror OTA. The reference and the tail are one 4/20 um pfet each,
mirrored 1:1 from the 250 nA that the bench sinks at ``ib``. The input pair is ten 10.8/2.5 um
pfet_01v8_lvt units a side (270 um^2) with the body at vdd, at gm/ID of 22.7. The NMOS mirrors are
stacks of seven 4.5/20 um units, diodes one stack and the output sinks two, and the PMOS mirror is
four stacks of three 4/20 um units a side.

.. list-table:: OTA in the closed C1/C2 loop, inputs at 0.85 V (block testbench)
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
and one thread. The electrodes are 51 kOhm in parallel with 47 nF each, the setting pins are driven
through 1 kOhm, vcm through 10 kOhm, and out is loaded with 5 pF. Each deck prints the SBCS output
current ``isrc_pa``, ``vref_v``, the OTA input levels and ``nd1_vds_min_v`` from its first
operating point (``benches/bias_probe.inc``). Measurements are made by ``tools/measure.py`` from the
vectors that each deck writes.

The start-up time is the time after which the SBCS output current stays within 10% of its
operating-point value at the same corner. An overshoot counts until it has come back into that
band, so the injector's kick (about 210 nA at tt, printed as ``isrc_peak_pa``) is not taken for a
start. The run lasts 300 ms, long enough for the 10 to 15 ms that the source takes and short enough
that a source settling late fails with a figure. A run that ends outside the band, or whose last
tenth still moves by more than 3%, reports the run's length (300 ms, over the 250 ms limit) with
``settled = 0``. A measurement fails outright when the operating-point current is under 5 pA or a
vector is missing.

Noise
-----

The kit's MOS noise model gives a pseudo-resistor at V_DS = 0 only about 8% of the thermal noise
4kT/R that it must have in equilibrium. ``tests/test_noise.py`` shows it on one chain at zero bias
with 20 pA into P_REF (7.8% of 4kT/R at 1 Hz, with R = 472 GOhm from a 10 mV DC step). The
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

At tt the kit alone gives 4.99 uVrms from 1 Hz to 1 kHz, each chain adds 1.52 uVrms (456 GOhm
each), and the total is 5.43 uVrms (schematic, ``signoff sim signoff/turtau.toml noise --corner
tt``).
