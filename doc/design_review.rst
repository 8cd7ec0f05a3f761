Design review
=============

The plan was reviewed twice before and during the first transistor cut. Each finding below was
shown with a concrete failing case. The table gives the case, how bad it is, the fix taken and the
test or run that covers it. A run named for a later stage is not in CI yet and stands in
``signoff/pending``.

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
     - every bench prints the OTA input levels and ``nd1_vds_min_v`` at every corner; crossing
       runs at ss_cold and fs_hot (stage 2)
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
     - ``ac`` prints ``peak_db``; ``model_agreement`` row (stage 3)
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
     - long follower stacks, at most 0.5 nA a follower, counted in the supply budget.
     - ``supply`` row; design note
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
     - the R3 fix, and the model's long record holds a hot setting change.
     - model long record (stage 3, recorded and not judged)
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
     - every boundary, middle and gate node is a port of ``pr_chain``, and ``pr_wells`` attaches
       each well's diode to its own node one level up (``pr_side``). The drawn core keeps the
       same pins (stage 2).
     - ``ac`` and ``tempco`` at the hot corners on the schematic now; the extracted runs in stage 2
   * - S4
     - Every chain node must stay above vref + 0.11 V, and out is a chain node. At ss_cold with
       vcm at 0.85 V, out can fall only 0.14 V before the first followers lose their gate drive,
       so the chain conducts differently on low and high excursions and the baseline moves with
       a large ECG signal. The ac rows are small-signal and cannot show it.
     - misses the function unseen
     - see the design note, section Operating point, for the input range and the vcm chosen.
     - a full-range tone near 5 Hz at ss_cold checking the shift of out's mean (pending)
