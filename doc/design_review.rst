Design review
=============

The plan was reviewed twice before the first transistor cut, and the landed cut and the revised
plan once more after it. Each finding below was shown with a concrete failing case. The table gives
the case, how bad it is, the fix taken and the test or run that covers it. Every run named here is in CI
unless it is called a make target.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The source sourced I_B into a single mirror whose output sank current out of P_REF's
       source, so vref sat near 0 V and R rose by about 10^6 at every setting.
     - blocks
     - ``sbcs.ib`` sinks through an NMOS output, ``tune_mirror`` is a PMOS mirror from vdd that
       sources Ibias into P_REF.
     - every bench prints ``isrc_pa`` and ``vref_v``; ``ac`` at tt
   * - R2
     - vref is 0.45 to 0.6 V on the kit's long pfet_01v8, not the reference design's 0.1 to
       0.2 V. With a pfet_01v8 input pair the follower floor (0.73 V) and the pair's ceiling
       (0.48 V) close the common-mode window at ss_cold.
     - blocks
     - pfet_01v8_lvt input pair, vcm a fixed bench reference inside the window, the P_REF unit
       count chosen with both ends computed.
     - every bench prints the OTA input levels and ``nd1_vds_min_v`` at every corner; the
       crossing runs (design note, Crossings)
   * - R3
     - n-well leakage at 70 C (67 fA from a minimal well) gave V_leak of 0.54 V at full and about
       2 V at quarter for N = 10 at fs_hot, pushing the OTA inputs under the followers' floor.
     - blocks at hot corners
     - wells at their group's outer terminal and merged per boundary node, the kit diodes with
       their areas on every well node, N chosen against the junction budget.
     - ``ac`` at ff_hot and fs_hot prints ``vinp_dc_quarter_v`` and ``vinn_dc_quarter_v``
   * - R4
     - 0.5 to 0.7 pF of well capacitance a chain makes it an RC line, lowering fc from 0.95 to
       0.63 Hz with a 3 dB peak, which a plain-resistor model cannot follow.
     - misses a row
     - at most 0.15 pF of well capacitance on a chain's internal nodes, fc taken from the full
       ladder, model as an N-section ladder.
     - ``ac`` prints ``peak_db``; ``model_agreement`` row, whose ladder carries the node and
       junction capacitances fitted to each chain's transfer admittance
   * - R5
     - At 70 C the quarter setting is starved by leakage into Ibias and into the followers' g
       nodes, which only raises ``tuning_span`` and so hides in the locked rows.
     - misses the tuning function unseen
     - leakage into Ibias under 0.25 pA at 70 C, followers at 20 times their g-node leakage,
       P_REF with shared drains, pw2dn diodes in every bench.
     - ``ac`` prints fc at all four settings; stretch rows ``tuning_step_half``,
       ``tuning_step_third`` and ``tuning_step_quarter``
   * - R6
     - The start-up bench timed a fixed 10 pA, but the nominal current follows I_SH.
     - misses the row's definition
     - replaced by S2 below.
     - ``startup`` row at every corner; fault ``startup_injector_off``
   * - R7
     - ND1 at V_GS = vref sits near the nfet threshold and draws 6 to 9 nA, so 2N followers take
       120 to 180 nA.
     - margin
     - long follower stacks, at most 0.5 nA a follower, counted in the supply budget. The 18
       cascoded followers of the nine-segment core carry 0.57 nA each at tt, 0.98 nA at ss_cold
       and 13.9 nA at sf_cold (250 nA in all), so the ceiling is missed cold; the supply row,
       judged at tt, is 1.01 uA.
     - ``supply`` row; design note, Pseudo-resistor chain; ``budget_follower_current`` (unmet,
       in ``signoff/pending``)
   * - R8
     - At 60 dB of OTA gain and 0.5 pF of input capacitance the passband gain is 38.95 dB, and
       at 66 dB the full-setting fc falls to 0.95 Hz.
     - margin
     - OTA gain of at least 65 dB at every corner, Cin at most 0.6 pF, fc aimed at 1.2 to
       1.4 Hz with the real gain.
     - ``ac`` at every corner
   * - R9
     - A setting change when hot steps the output baseline by about 3 V_leak, recovering with
       (C1 + C2) R_quarter, about 65 s.
     - margin
     - the R3 fix, and the model's long record holds a hot setting change. The two chains' V_leak
       moves both OTA inputs alike, so out moves far less than 3 V_leak (design note, Long record).
     - ``make record`` (recorded and not judged)
   * - R10
     - The plan said R goes as T^0.5. With Ibias following I_SH, R goes as 1/(mu phi_t).
     - wording
     - corrected in the design note.
     - ``tempco`` row

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With a segment's follower sensing its driven end, the upstream group's V_SG is pinned at
       vref. At the quarter setting and 70 C it saturates near 23 fA x N while the first segment
       must carry about 67 fA x N of well leakage, so both OTA inputs sink towards vss. The
       linear estimate of V_leak does not show it.
     - blocks at hot corners
     - ``pr_seg`` brings out its middle node and each follower senses it, so the gate drive rises
       with the drop in either direction. V_leak is read from the simulated operating point.
     - ``ac`` at ff_hot and fs_hot, quarter-setting OTA input levels
   * - S2
     - Timing the start-up to half of whatever the run settles to passes a source stuck at 6 pA
       (powered-up fc 0.39 Hz) or one held at 100 pA by its injector.
     - misses the row's intent
     - the start-up time is timed to half the operating-point current at the same corner. Unless
       the run's last tenth stays within 10% of that current and moves by under 3%, the start-up
       time is the run's length (1 s), so the row fails. The operating-point current must be at
       least 5 pA.
     - ``startup`` at every corner; tests of ``tools/measure.py`` on stuck, overshooting and
       creeping ramps
   * - S3
     - Well diodes added above a drawn core cannot reach the chain's internal nodes when
       ``pr_chain`` has only its end ports, and lumping them at the chain ends misplaces the drop.
     - misses hot rows after extraction
     - every boundary, middle and gate node is a port of the core (now ``pr_core``), and
       ``pr_wells`` attaches each well's diode to its own node one level up (``pr_block``).
     - ``ac`` and ``tempco`` at the hot corners, with the extracted core; LVS of ``pr_core`` holds
       every pin, and fault ``well_wrong_node`` shows that a well on the wrong node is caught
   * - S4
     - Every chain node must stay above vref + 0.11 V, and out is a chain node. At ss_cold with
       vcm at 0.85 V, out can fall only 0.14 V before the first followers lose their gate drive,
       so the chain conducts differently on low and high excursions and the baseline moves with
       a large ECG signal. The ac rows are small-signal and cannot show it.
     - misses the function unseen
     - see the design note, section Operating point, for the input range and the vcm chosen.
     - ``swing`` rows ``swing_shift`` and ``swing_gain`` at every corner (see T4)

Review of the first transistor cut
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - fc is U-shaped in temperature because I_B rises when cold (25.1 pA at 0 C against
       20.1 pA at 27 C), so ``tempco`` read 3.06 Hz at ff and 1.98 V at 0 C with no row on it.
       The 20 samples at tt spread fc from 1.20 to 2.22 Hz (sigma(ln fc) = 0.16).
     - misses row 1 at a corner the ranges allow
     - The SBCS's weak-inversion pair P7-P8 is made of 2/20 um units, which
       flattens I_B to 17.5, 17.1 and 17.4 pA at 0, 27 and 70 C at tt. P3-P4 and the NMOS bank are
       wider and the tuning mirror's units are stacks of six. fc was 1.34 Hz at tt and
       sigma(ln fc) 0.0999 over the 20 samples, and with the six-segment core they are 1.52 Hz
       and 0.097.
     - rows ``hp_corner_0c`` to ``hp_corner_70c`` at every corner; the 20-sample crossing run at ff,
       1.98 V and 0 C (design note, Crossings)
   * - T2
     - The kit's channel noise at V_DS = 0 gives a chain about 8% of 4kT/R, so ``noise`` read
       4.99 uVrms where the chains alone add about 2.1 uVrms.
     - wrong figure, row still met
     - The ``noise`` bench measures each chain's short-circuit admittance at the OTA input with
       zero-volt probes and adds 4kT Re(Y_bb) through the measured transfer to out.
     - ``input_noise`` row; ``tests/test_noise.py`` runs one chain at zero bias through ngspice
       and gets 4kT/R within 10%
   * - T3
     - The start-up figure timed the injector's overshoot (120 to 310 nA at 16 to 26 us) and read
       0.010 ms, and the 1 s run checked only its last tenth.
     - the bench can pass a failing part
     - t_on is the time after which the source stays within 10% of the operating-point current,
       from a 300 ms run, and the peak current is printed.
     - ``startup`` row at every corner; tests of an overshooting, a late and a stuck ramp;
       fault ``startup_injector_off``
   * - T4
     - A 5 mV-peak tone at 5 Hz moved out's mean by 77, 160 and 387 uV at the input at tt,
       ss_cold and sf_cold.
     - misses the function unseen
     - vcm at 0.58 vdd and a four-unit OTA tail (vdsat 0.09 V), with the input
       range stated as 5 mV peak at 1.8 V and above and 4 mV at 1.62 V. That met tt, ss_cold and
       sf_cold. At ff_hot and fs_hot the wells' leakage across the feedback chain still moved the
       mean and the hot junctions of seven-unit groups cost gain, so the core is now drawn with
       six segments of three-unit groups, which meets both rows at every corner.
     - ``swing`` rows ``swing_shift`` (-100 to 100 uV) and ``swing_gain`` (within 0.2 dB) at every
       corner
   * - T5
     - The full over quarter ratio is 2.14 at ss, 1.62 V and 70 C, off the five corners.
     - margin
     - judged in CI at that point.
     - row ``tuning_span_slow_hot`` (``ac`` at ss_cold with the temperature at 70 C)
   * - T6
     - With one electrode open the feedback factor rises and the mirror poles may leave little
       phase margin. Not simulated.
     - margin, condition not in the specification
     - run once, recorded.
     - ``loop_open`` crossing run (design note, Crossings)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Once the core is drawn a schematic patch of P_REF changes nothing, and a doubled fc stays
       inside 0.5 to 4 Hz at most corners.
     - the faults check fails
     - The patch changes the layout script and the schematic together, and is aimed at a row on
       the model's fc at tt (0.9 to 2.0 Hz).
     - ``tests/faults/pref_halved.patch`` on the ``model_corner`` row, built with ``make cells
       layout``
   * - V2
     - The model agreement figure is the worst of four settings, and at fs_hot a ladder that
       follows the mirror is 43% off at the quarter setting.
     - a locked row judged on a narrower figure
     - The model bench compares all four settings and carries the hot junctions.
     - ``model_agreement`` at every corner, worst of the four settings
   * - V3
     - 5 mV peak needs 0.95 V of swing at out, which the window at ss_cold (0.75 V) does not give,
       and a mean-only row passes a clipped tone.
     - the row had no solution
     - The input range is 5 mV peak at 1.8 and 1.98 V and 4 mV peak at 1.62 V, vcm follows
       vdd, and the swing bench also judges the tone's gain.
     - ``swing`` rows at every corner
   * - V4
     - The first cut's benches took about 95 CPU-minutes, and the new benches would push CI past
       40 minutes.
     - margin on the 30-minute aim
     - The start-up run is 300 ms, the model bench keeps to its corner's temperature and drives
       both chains in each AC run, and the long record's 70 C fit runs outside CI.
     - the CI wall time in the README
   * - V5
     - An unconstrained flow times nothing and reports an infinite slack.
     - two locked rows met with nothing timed
     - A stated constraint on every port-to-port path, and the flow fails when none is timed.
     - flow rows; ``flow/run.py`` prints ``timed_endpoints`` and fails on zero, on an untimed
       output or on a slack that is not finite (``tests/test_flow.py``)

Review of the built specification
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The model was fitted at the very corner, temperature and settings at which it was then
       compared, so ``model_agreement`` could not fail. The tt fit at 27 C, run at 70 C, was 11 to
       31% off the transistors.
     - a locked row met by construction
     - The ladder takes its junctions and well leakage from the kit's saturation laws (Eg, XTI)
       with the drawn areas and its channel from Ibias and phi_t. It is fitted once at 27 C for
       each process and judged at 0 and 70 C at tt and at each other corner's own temperature.
       Worst error 6.82% (tt, 70 C, quarter setting).
     - ``model_agreement`` at every corner; ``tests/test_model_junction.py`` (the laws against
       the kit's diode and pfet junction from 0 to 70 C); a synthetic ladder fit in
       ``tests/test_model.py``
   * - W2
     - A setting change at 70 C moved out by up to 6.3 mV in four mismatch samples, against the
       0.13 mV that the datasheet quoted from the model.
     - a datasheet figure untrue for real parts
     - The ``setting_step`` bench measures the step from DC operating points. It is -3.5 to
       +2.4 uV at the five corners and -51 to +82 uV over the 20 samples at tt and 70 C.
     - ``setting_step`` and ``setting_step_mismatch_hot`` rows
   * - W3
     - Offset recovery was quoted from the model at tt only, with the wrong mechanism.
     - a datasheet figure and mechanism untrue
     - Transistor records of both polarities at tt, ss_cold and fs_hot (on the nine-segment
       core 3.65 to 7.01 s for out, 32 to 44 s for both inputs), and the datasheet gives them
       with the mechanism. A fast-settle
       mode is the product fix and is not built.
     - ``make records`` (outside CI), design note, Recovery on transistors
   * - W4
     - The input-range shift sat on its limit at fs, 1.98 V, 70 C and failed over mismatch (12 of
       20 samples beyond -100 uV at tt).
     - the steady-baseline claim fails on real parts
     - Rows over the 20 samples and at the two PVT points, and the swing bench fails when its
       last two one-cycle windows differ by more than 10 uV. The core now has nine segments with
       cascoded followers: at 5 Hz the 20 samples at tt give -80.4 to +63.0 uV and the two PVT
       points -33.0 and -40.1 uV, all met. At 100 Hz, the worst tone at tt, 8 of the 20 samples
       still lie outside 100 uV (unmet, in ``signoff/pending``). Three attempts at 100 Hz on the
       schematic: capacitors across the segments cut the spread (1 sample outside with 150 fF),
       and with units of four times the gate area the row is met (-77.7 to +27.6 uV), but those
       wells would about double the hot leakage drop, so the cure waits for the hot-end mode's
       core (design note, Input range over mismatch).
     - ``swing_shift_mismatch``, ``swing_shift_mismatch_100hz`` (unmet),
       ``swing_gain_mismatch``, ``swing_*_fs_1v98`` and ``swing_*_ss_1v98``;
       ``tests/test_swing.py``
   * - W5
     - Nothing said how long out needs after power-up.
     - a missing datasheet figure
     - Power-up records with 1 ms and 100 ms ramps at every corner from a discharged start, the
       electrodes and vcm applied as the ramp starts (on the nine-segment core out within 10 mV
       after 0.26 to 0.88 s and 2.2 to 4.2 s), given in the datasheet. A start with the
       electrodes or vcm applied before vdd is not recorded, and the datasheet says that these
       figures do not apply to it.
     - ``make records`` (outside CI)
   * - W6
     - With the chains' well leakage tripled the quarter setting fails at fs_hot and the tuning
       ratio falls to 2.49 at ff_hot.
     - the function fails at a plausible leakage
     - The hot-end mode, not built yet.
     - the leakage-tripled rows that come with that mode
   * - W7
     - An operating point on the source's zero-current state printed an 11 dB CMRR.
     - a bench can print a figure of a stopped circuit
     - Every post fails when a run's source current is under 5 pA or missing, at each operating
       point that the deck prints.
     - every bench; ``tests/test_measure.py``
   * - W8
     - Distortion at the rated input was near 1% and unmeasured.
     - margin, a datasheet figure missing
     - The ``thd`` bench (harmonics 2 to 10): on the nine-segment core 0.32 to 0.88% at 10 Hz
       and 0.15 to 0.42% at 100 Hz.
     - ``thd_10hz`` and ``thd_100hz`` rows; ``tests/test_thd.py``

Review of the review repairs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The input-range rows were judged only at 5 Hz, and on the drawn six-segment core the shift
       grew with the tone's frequency: -93.6, -272.0 and -458.0 uV at 5, 30 and 100 Hz at tt,
       against about -72, -88 and -69 uV on the schematic. With only the m nodes' wiring
       capacitance removed from the extracted netlist the same runs gave -73.4, -93.9 and
       -86.5 uV, so the m lines' coupling to each other and to the fixed nets was the cause.
     - the steady-baseline claim fails in band on the drawn core
     - The core was redrawn with nine segments and cascoded followers. Each m line runs short
       from its segment to its own follower and is shielded by a line tied to the segment's own g
       node, which follows m, so the m line's capacitance carries little signal: each m node
       now sees 6.28 to 6.29 fF, 5.94 fF of it to its own g. At tt the extracted core's shift
       lies within 11.1 uV of the schematic's at every tone. The rows at 30 and 100 Hz are still
       missed when hot (fs_hot -187 and -540 uV), where the followers, not the wiring, set the
       shift; they are listed in ``signoff/pending`` with their attempts.
     - ``swing_shift`` and ``swing_gain`` rows at 5, 10, 30 and 100 Hz at every corner, over
       the 20 samples at 5 Hz and at 100 Hz, and at fs 1.98 V 70 C and ss 1.98 V 0 C;
       ``tools/mcap.py`` (the m nodes' capacitance table); design note, Input range across the
       band
   * - X2
     - The transistor records and datasheet runs outside CI did not refuse a stopped source. A
       copy of an ``ibias_leak`` run whose log read ``isrc_pa = 9.5e-08`` was collected, and
       every figure was printed with exit 0.
     - a run can print a figure of a stopped circuit
     - ``tools/records.py`` reads the source current of every operating point in each run's log
       and fails under 5 pA or when it is missing. Each power-up run saves the source current,
       and its final value must be at least 5 pA.
     - ``tests/test_records.py`` (dead-source logs for an operating point and for a power-up
       run)
   * - X3
     - The missed leakage budget into Ibias (0.29 pA) added currents of opposite sign. P_REF's
       drain junctions (0.147 pA) and n-well (0.074 pA) draw from vref, but the drain junction
       of the mirror's output (0.071 pA) feeds it.
     - a wrong figure in the pending list
     - The budget is judged on the net current that P_REF's channel loses against a quarter of
       the source's current (``net_leakage_pa``). On the nine-segment core it is 0.174 pA at
       ff_hot and 0.181 pA at fs_hot (3.6 and 4.2% of a quarter of the source's current), so
       the budget is met and its row left ``signoff/pending``.
     - ``ibias_leak`` at ff_hot and fs_hot (``make datasheet-runs``); ``tests/test_records.py``
   * - X4
     - The power-up figures named no start, the start-up row's description was wrong, and the
       swing figures' step had not converged (-49.4 against -43.6 uV at tt, 100 Hz).
     - a document that misleads
     - The documents name the discharged start and the step's effect, and the table takes the
       locked description.
     - ``swing`` at tt with ``--at steps=500`` (outside CI); the lock check and
       ``make datasheet``, which refuses a table whose descriptions differ from the limits file
