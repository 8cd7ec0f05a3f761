turtau datasheet
================

turtau is the AC-coupled input stage of an ECG or EEG channel on SKY130 (sky130A, 1.8 V devices).
It amplifies the differential electrode signal by C1/C2 = 100 (about 39.5 dB) from a high-pass
corner near 1.4 Hz to an upper corner above 1.7 kHz, and rejects the electrodes' DC offsets. The
high-pass corner comes from two pseudo-resistor chains of about 510 GOhm, biased from an on-chip
self-biased current source of about 17 pA that follows the PMOS sheet specific current, so it
holds within a factor of 1.2 from 0 to 70 C. Two static pins divide the bias current by 1 to 4.
All figures are untrimmed.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - electrodes, AC-coupled through C1 (20 pF each)
   * - vcm
     - input
     - reference for the + side, 0.58 vdd through at most 10 kOhm
   * - out
     - output
     - amplified signal around vcm, for a load of 5 pF
   * - ib
     - input
     - OTA reference current, 250 nA sunk by the host
   * - sel1, sel0
     - input
     - static setting (below), CMOS levels

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - electrode source
     - 51 kOhm in parallel with 47 nF on each side (the benches' electrode model)
   * - input range
     - 5 mV peak differential at 1.8 V and above, 4 mV peak at 1.62 V
   * - load on out
     - 5 pF

Settings
--------

.. list-table::
   :header-rows: 1

   * - sel1 sel0
     - setting
     - bias current
     - high-pass corner at tt (Hz)
   * - 00
     - full
     - I_B (17.2 pA)
     - 1.38
   * - 01
     - half
     - I_B / 2
     - 0.695
   * - 10
     - third
     - I_B / 3
     - 0.465
   * - 11
     - quarter
     - I_B / 4
     - 0.350

The corners at tt are from the ``ac`` bench of the sign-off run (extracted core). At 70 C the
steps are smaller (full over quarter 3.24 at fs_hot), because the junctions of the chains' inner
diffusions conduct in parallel with the channels. The pins are static. A change of setting moves both OTA inputs alike, and out's
operating point steps by the mismatch of the two chains: from full to quarter the step referred to
the input is -8.4 to -0.1 uV at the five corners, but -220 to +151 uV over 20 mismatch samples at
tt and 70 C, where 5 samples exceed the project's 100 uV (``setting_step`` bench, DC operating
points on transistors, extracted core; listed as unmet). The chains' leakage drop at the quarter
setting when hot (0.30 to 0.36 V) sets it, and the planned hot-end mode is to reduce it.

Figures of every row
--------------------

The table below holds every row of the specification and of the project at every corner, with its
worst figure, from one ``signoff run signoff/turtau.toml``. The corners are tt (1.80 V, 27 C),
ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 70 C, low), fs_hot
(fs, 1.62 V, 70 C, low) and sf_cold (sf, 1.98 V, 0 C, high), and the mismatch rows use 20 fixed
seeds at tt. The source column says what was simulated: "extracted core" means the pseudo-resistor
core as Magic extracts it from the drawn layout (capacitance only) with its well diodes from the
drawn areas, and every other block as its schematic with the kit's junctions and estimated wire
loads. "model" rows come from the Verilog-A model fitted to block runs of that same netlist at the
same corner. The logic rows come from the RTL and two gate netlists in Icarus, and the flow rows
from the routed block in OpenSTA. The sign-off's own tables call every analog row "on the
schematic", also where the run folders hold the extracted core.

.. include:: datasheet_figures.rst

The input-range rows judge a 5 mV tone (4 mV at 1.62 V) at 5, 10, 30 and 100 Hz. At 5 and 10 Hz they
are met at every corner: the shift of out's mean spreads from -14.6 to -34.8 uV at 5 Hz and from
-18.6 to -46.9 uV at 10 Hz at the input. At 30 and 100 Hz they are met at tt, ss_cold and sf_cold
(-38.3 to -50.0 uV), and at 30 Hz at ff_hot (-63.2 uV), but when hot the shift grows with the tone's
frequency: -187.4 uV at 30 Hz and -539.7 uV at 100 Hz at fs_hot, and -152.1 uV at 100 Hz at ff_hot.
Over 20 mismatch samples at tt the shift spreads from -80.4 to +63.0 uV at 5 Hz, within its limit,
and from -218.6 to +241.7 uV at 100 Hz, with 8 samples outside 100 uV. These misses are listed in
``signoff/pending``. The tone's gain stays within 0.07 dB of the small-signal gain everywhere
(-0.062 dB at tt, 30 Hz, the worst). At tt the sweep of ``make swing-sweep`` (5 Hz) holds both rows
from 1 mV to 6 mV peak, beyond the stated 5 mV: at 6 mV the shift is -34.5 uV and the gain error
-0.13 dB.

These transients step at a hundredth of the tone's period (1 ms at most), and that step has not
converged. At tt and 100 Hz a step five times finer (20 us) gives a shift of -49.4 uV against the
table's -43.6 uV, and the same gain error (-0.038 dB), from ``signoff sim signoff/turtau.toml swing
--corner tt --samples 0 --at frequency=100 --at steps=500`` (extracted core). The other tones and
corners have not been run with the finer step, and their shifts may likewise read about 13% small.

Plots
-----

.. figure:: plots/response_settings.png

   Gain against frequency at the four settings at tt, with the full setting at the other corners
   (``ac`` bench of the sign-off run, extracted core).

.. figure:: plots/fc_temperature.png

   Full-setting corner against temperature at each corner (``tempco`` bench of the sign-off run,
   extracted core).

.. figure:: plots/input_noise.png

   Input-referred noise density at tt, the kit's .noise with each chain's 4kT Re(Y) added
   (``noise`` bench of the sign-off run, extracted core).

.. figure:: plots/swing_band.png

   Shift of out's mean, referred to the input, against the tone's frequency at tt and at the corner
   where it is largest (``swing`` bench of the sign-off run, extracted core).

.. figure:: plots/swing_amplitude.png

   Shift of out's mean, referred to the input, and the tone's gain error against the amplitude of a
   5 Hz tone at tt (``make swing-sweep``, extracted core).

.. figure:: plots/record.png

   The long record on the model (``make record``).

.. figure:: plots/pr_core.png

   The drawn pseudo-resistor core (``layout/pr_core.py``).

Recovery after an offset step and after power-up
-------------------------------------------------

A 300 mV step on one electrode drives out to a rail. It stays there until chain n brings the -
input up to the + input, and out then returns to its operating point. Both OTA inputs are still
0.17 to 0.20 V off at that moment and relax together with (C1 + C2) R, so they need tens of seconds.
The figures below are transistor runs of the whole IP with the extracted core (``make records``,
60 s transients, outside CI). A time is measured from the step, or from the start of the supply
ramp, until the signal stays within 10 mV of its operating point.

.. list-table:: Offset step of 300 mV on inp (transistors, extracted core)
   :header-rows: 1

   * - corner
     - out back, +300 / -300 mV
     - out leaves the rail, + / -
     - both inputs back, + / -
   * - tt
     - 3.97 / 4.37 s
     - 2.99 / 3.32 s
     - 34.9 / 35.8 s
   * - ss_cold
     - 5.28 / 7.01 s
     - 4.19 / 5.51 s
     - 44.0 / 43.2 s
   * - fs_hot
     - 3.80 / 3.65 s
     - 2.77 / 2.62 s
     - 32.6 / 32.2 s

.. list-table:: Power-up from a discharged start, out back within 10 mV of its final value (transistors, extracted core)
   :header-rows: 1

   * - corner
     - 1 ms supply ramp
     - 100 ms supply ramp
   * - tt
     - 0.36 s
     - 3.57 s
   * - ss_cold
     - 0.26 s
     - 2.20 s
   * - ff_hot
     - 0.88 s
     - 3.68 s
   * - fs_hot
     - 0.32 s
     - 3.48 s
   * - sf_cold
     - 0.42 s
     - 4.23 s

The power-up records start with every capacitor discharged, the electrodes at 0.9 V and vcm at
0.58 vdd applied as the supply ramp starts, the full setting and the bench's 250 nA sink at ib.
From that start the OTA inputs come within 10 mV of their operating points 13 to 33 s after the
ramp. If the electrodes already sit at their level before the supply comes up, or vcm is applied
before vdd, C1 starts charged, and C1 and C2 must first charge through the chains, which pass only
picoamperes, so out can take seconds longer and the figures above do not apply. That start has not
been recorded, and this estimate follows from the charge alone.

The model gives 3.78 s for the +300 mV step at tt (``make record``, one fit at 27 C), against 3.97 s
on transistors.

Supply rejection, input impedance and distortion
------------------------------------------------

vcm must come from a quiet reference at 0.58 vdd through at most 10 kOhm. The PSRR from vdd is then
64 to 67 dB at 50 Hz, but if vcm is taken from vdd by a divider it falls to about 44 dB, because out
follows vcm. Figures are input-referred, on transistors with the extracted core (``psrr`` and
``zin`` benches, ``make datasheet-runs``, outside CI).

.. list-table:: PSRR at 50 Hz / 1 kHz / 10 kHz
   :header-rows: 1

   * - corner
     - from vdd, quiet vcm
     - from vdd, vcm at 0.58 vdd
     - from vss
   * - tt
     - 65.9 / 65.8 / 59.5 dB
     - 44.1 / 44.0 / 43.5 dB
     - 94.9 / 84.7 / 62.0 dB
   * - ss_cold
     - 63.8 / 63.8 / 58.8 dB
     - 43.9 / 43.8 / 43.2 dB
     - 77.7 / 77.4 / 63.0 dB
   * - ff_hot
     - 66.8 / 66.7 / 59.8 dB
     - 44.2 / 44.1 / 43.6 dB
     - 99.7 / 84.5 / 61.2 dB

.. list-table:: Input impedance, magnitude at 1 Hz / 50 Hz
   :header-rows: 1

   * - corner
     - inp
     - inn
     - common mode
   * - tt
     - 189 / 4.09 GOhm
     - 8.01 / 0.165 GOhm
     - 94.6 / 2.06 GOhm
   * - ss_cold
     - 180 / 3.82 GOhm
     - 7.09 / 0.146 GOhm
     - 89.8 / 1.92 GOhm
   * - ff_hot
     - 200 / 4.43 GOhm
     - 9.12 / 0.189 GOhm
     - 99.9 / 2.23 GOhm

At 50 Hz inp looks like 0.78 pF and inn like 19.2 pF at tt. inn sees C1 into the - input, which the
feedback holds at a virtual ground, while inp sees C1 in series with C2 and the OTA's input
capacitance. The THD of out for the rated tone (5 mV peak, 4 mV at 1.62 V, harmonics 2 to 10) is 0.32 to
0.88% at 10 Hz (0.74% at tt, 0.88% at fs_hot) and 0.15 to 0.42% at 100 Hz (``thd`` bench of the
sign-off, rows of at most 1%).

Long record
-----------

The model runs a hot setting change that is too long for transistors (``make record``, recorded and
not judged, one fit at 27 C to block runs of the extracted core, run at 70 C). From full to quarter
at tt and 70 C out moves by 0.08 mV on the model, whose two ladders are identical; the transistors'
step from the mismatch of the chains is given under Settings above. Both OTA inputs move by 0.244 V,
the change of the chains' leakage drop, and settle within 1 mV of their new level 201 s after the
change, with (C1 + C2) R of the quarter setting.
