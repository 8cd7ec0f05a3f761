# turtau

turtau is the AC-coupled input stage of an ECG or EEG channel of a wearable biopotential chip on
SKY130 (sky130A, 1.8 V devices). It is a capacitive-feedback band-pass amplifier with a gain of
C1/C2 = 20 pF / 0.2 pF. Its high-pass corner near 1 Hz is set by two pseudo-resistor chains of
several hundred gigaohms, biased from a self-biased current source that follows the PMOS sheet
specific current and tuned in four steps by two static pins.

```
 sel1 sel0 --> tune_decode --> t1..t3, t1_b..t3_b
                                    |
 sbcs <--sinks I_B 17 pA-- tune_mirror (PMOS, /1 /2 /3 /4) --sources Ibias--> vref
                                                                               |
                      pr_core (drawn): P_REF at vref, chain p and chain n,     |
                      each 9 segments of 2 x 3 unit pfets with a follower  <---+
 inp --|C1|--+-- ota.inp      chain p: vcm -- 9 segments -- ota.inp
             +--|C2|-- vcm
 inn --|C1|--+-- ota.inn      chain n: out -- 9 segments -- ota.inn
             +--|C2|-- out
 ib (bench sinks 250 nA) --> ota tail          ota.out = out --> 5 pF (bench)
```

The integrator's view is `doc/datasheet.rst`. The design is explained in `doc/design_note.rst`,
the review findings and the runs that cover them in `doc/design_review.rst`, and the failures met
on the way in `doc/failures.rst`. The
pseudo-resistor core is drawn by `layout/pr_core.py` (`make layout` writes `build/gds/pr_core.gds`;
its picture is `doc/plots/pr_core.png`).

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | electrodes, AC-coupled through C1 |
| vcm | input | reference for the + side at 0.58 vdd, fed through a source resistance |
| out | output | amplified signal around vcm, drives 5 pF |
| ib | input | the bench sinks 250 nA for the OTA |
| sel1, sel0 | input | static setting: 00 full, 01 half, 10 third, 11 quarter |

The input range is a 5 mV peak differential signal at 1.8 V and above, and 4 mV peak at 1.62 V.

## Results

Figures from `signoff run signoff/turtau.toml` (kind models) at the typical corner (tt, 1.8 V,
27 C) and the worst of the five corners. The pseudo-resistor core is simulated as Magic extracts
it from the drawn layout (capacitance only), with its well diodes from the drawn areas; every other
block is its schematic with the kit's junctions and estimated wire loads. The sign-off's tables
call every row "on the schematic", also where the run folders' netlists hold the extracted core.
Only the two model rows come from the Verilog-A model, fitted once at 27 C for each process to block
runs of the same netlist and judged at temperatures that the fit never saw. `doc/datasheet.rst` gives every row at every corner.

| row of the specification | limit | tt | worst corner |
|---|---|---|---|
| (1) high-pass corner, full setting | 0.5 to 4 Hz | 1.38 Hz | 1.13 Hz (ss_cold), 1.72 Hz (ff_hot) |
| (1) same, 20 mismatch samples at tt | 0.5 to 4 Hz | | 1.16 to 1.55 Hz, sigma(ln fc) 0.081 |
| (1) same, at 0, 27, 50 and 70 C (project rows) | 0.5 to 4 Hz | 1.34 to 1.51 Hz | 1.06 Hz (ss_cold, 50 C), 2.01 Hz (ff_hot, 0 C) |
| (2) full over quarter-setting corner | at least 2.0 | 3.96 | 3.24 (fs_hot), 3.10 (ss, 1.62 V, 70 C, project row) |
| (3) full-setting corner over 0 to 70 C | at most 3 | 1.13 | 1.18 (ff_hot) |
| (4) passband gain at 100 Hz | 38.0 to 40.5 dB | 39.51 dB | 39.49 to 39.54 dB |
| (5) upper -3 dB frequency | at least 1 kHz | 1879 Hz | 1751 Hz (fs_hot) |
| (6) input-referred noise, 1 Hz to 1 kHz | at most 12 uVrms | 5.43 uVrms | tt only |
| (7) supply current | at most 2.0 uA | 1.01 uA | tt only |
| (7) start-up, settled within 10% | at most 250 ms | 30.7 ms | 43.0 ms (fs_hot) |
| phase margin | at least 60 deg | 87.0 deg | 86.6 deg (ff_hot) |
| whole IP, 100 Hz tone in a transient | 38.0 to 40.5 dB | 39.51 dB | 39.49 to 39.53 dB |
| input range: shift of out's mean at 5 and 10 Hz (project rows) | -100 to 100 uV | -17.8, -22.1 uV | -34.8 uV (ss_cold, 5 Hz), -46.9 uV (fs_hot, 10 Hz) |
| input range: shift at 30 and 100 Hz (project rows, unmet when hot) | -100 to 100 uV | -38.3, -43.6 uV | -187.4 uV (fs_hot, 30 Hz), -539.7 uV (fs_hot, 100 Hz) |
| input range: tone gain against small signal, 5 to 100 Hz (project rows) | within 0.2 dB | -0.06 dB | -0.06 dB (tt, 30 Hz) |
| input range: shift over 20 mismatch samples at tt, 5 Hz (project row) | -100 to 100 uV | | -80.4 to +63.0 uV |
| input range: shift over 20 mismatch samples at tt, 100 Hz (project row, unmet) | -100 to 100 uV | | -218.6 to +241.7 uV, 8 outside |
| input range: shift at 5 Hz at fs 1.98 V 70 C and ss 1.98 V 0 C (project rows) | -100 to 100 uV | | -33.0 uV, -40.1 uV |
| input range: shift at 10 to 100 Hz at the same points (project rows, unmet at fs) | -100 to 100 uV | | -736.5 uV (fs, 100 Hz), -58.7 uV (ss, 30 Hz) |
| CMRR at 50 Hz, 20 mismatch samples (stretch) | at least 60 dB | | 75.8 dB (sample 10) |
| model against transistors, worst of the four settings, at 0 and 70 C (tt) or the corner's own temperature | at most 20% | 6.59% (70 C) | 5.77% (ff_hot), 4.38% (fs_hot) |
| model's full-setting corner at 27 C (project row) | 0.9 to 2.0 Hz | 1.388 Hz | tt only |
| baseline step from full to quarter setting, input-referred (project rows) | -100 to 100 uV | -8.4 uV | -8.4 to -0.1 uV at the corners; -220.3 to +150.6 uV over 20 samples at tt, 70 C (unmet, 5 outside) |
| THD of out for the rated tone at 10 and 100 Hz (project rows) | at most 1% | 0.74%, 0.42% | 0.88% (fs_hot, 10 Hz) |
| logic bench failures, unknown outputs after reset | 0 | 0, 0 | no corner |
| flow: route violations, slack at slow and fast corners (5% derate) | 0, at least 0 ns | 0, 1.016 ns, 0.373 ns | no corner |

The input-range transients step at a hundredth of the tone's period, which has not converged: at tt
and 100 Hz a step five times finer reads the shift at -49.4 uV against -43.6 uV (`signoff sim
signoff/turtau.toml swing --corner tt --samples 0 --at frequency=100 --at steps=500`, extracted
core). The other tones and corners have not been rerun with it.

The drawn core passes `signoff run signoff/pr_core.toml` (SIGNOFF PASS): Magic and KLayout DRC
with no error, LVS matched, capacitance-only extraction (4660 um^2), and one chain's resistance at
20 pA into vref of 439, 417 and 457 GOhm at tt, ss_cold and ff_hot (extracted, limits 200 to
1590 GOhm). The planted wrong-well fault fails its LVS.

The core has nine segments of two three-unit groups a chain, each with a cascoded follower whose
m line runs short to it under a shield tied to the segment's g (design note, Pseudo-resistor chain
and Drawn core). The tuning steps meet 2, 3 and 4 within 20% at every corner, the quarter step at
fs_hot with 3.24 against the 3.2 needed. The input-range rows are met at every corner at 5 and
10 Hz, over 20 mismatch samples at tt at 5 Hz, and at tt and the cold corners at every tone. When
hot the shift grows with the tone's frequency (-187 uV at 30 Hz and -540 uV at 100 Hz at fs_hot),
and at 100 Hz the mismatch samples at tt spread to -219 to +242 uV; these rows are listed in
`signoff/pending`, with the hot rows left to a follower current that tracks Ibias. On the
schematic, a MIM capacitor across each segment and units of four times the gate area meet the
100 Hz row over the samples (-77.7 to +27.6 uV), but those wells would about double the hot
leakage drop, so that cure waits for the hot-end mode's core (design note, Input range over
mismatch). The baseline
step from the full to the quarter setting spreads from -220 to +151 uV over 20 samples at tt and
70 C, because the nine-segment core's leakage drop at the quarter setting when hot is larger
(0.30 to 0.36 V); it is listed in `signoff/pending` with the drop itself.

The Verilog-A model (`model/`, OpenVAF) is a ladder for each chain, with as many sections as the
core's netlist has segments (nine), and the OTA as a
transconductor. Its junctions and well leakage follow the kit's saturation laws in temperature with
the drawn areas, and its channel follows Ibias and phi_t. The `model` bench fits it once at 27 C for
each process to block runs of the extracted core, the OTA and the capacitors, and judges it at 0 and
70 C at tt and at each other corner's own temperature, with that temperature's Ibias from the bias
block. Its long record (`make record`, outside CI) recovers from a 300 mV electrode-offset step in
3.78 s at tt (3.97 s on transistors). The transistors' own records of offset steps and power-up,
PSRR and input impedance are made by `make records` and `make datasheet-runs` (outside CI) and are
given in the datasheet. The decoder is in `rtl/tune_decode.sv`, with its Icarus benches in `tb/`
and the stock OpenROAD flow in `flow/`.

Every bench that starts from an operating point fails when the source current there is under
5 pA, so a run that lands on the source's zero-current state never gives a figure. The transistor
records (`make records`, `make datasheet-runs`) apply the same floor to every operating point they
read, and a power-up record must also end with the source at 5 pA or more.

Four planted faults, each a patch on a copy, are caught: the start-up injector tied off (startup
row), P_REF halved in the layout script and the schematic together (the model's corner at tt reads
2.83 Hz against 0.9 to 2.0 Hz), a well on the wrong node in the layout (LVS of `pr_core`), and two
thermometer outputs swapped in the RTL (336 failures in the logic bench).

The rows that are not met are listed in `signoff/pending`, which CI prints.
The crossing points off the five corners were run once outside CI (`make crossings`, recorded in
the design note): every row of the `ac` and `startup` benches holds there, with the quarter step at
ff, 1.62 V and 70 C at 3.27 (3.16 on the six-segment core).

## Set-up

Required tools, as installed on the chip machine: `signoff` (the project's sign-off command),
ngspice 45, OpenVAF, Magic, netgen, KLayout, Icarus Verilog, Yosys (with read_slang), OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT` and Python 3.11. Only a
run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

```
make setup        # installs the Python packages of requirements.txt and any missing apt tools
make check        # runs the tests (make test), draws the core and runs both sign-offs (make signoff)
```

`make ac` (or any other bench name) runs one bench at one corner (`CORNER=tt` by default) through
`signoff sim`. `make cells` regenerates the typed-out cells (`cap_c1`, `pr_core`, `pr_wells`,
`pr_block` and `sbcs`), `make layout` draws the core, `make layout-plot` its picture,
`make crossings` the crossing runs, and `make gmid` the gm/ID tables. `make logic` and `make flow`
run the decoder's bench and flow alone, `make record` the model's long record, `make records` the transistors' offset-step and power-up records, `make datasheet-runs` the PSRR, input-impedance and Ibias-leakage runs, `make swing-sweep`
the swing bench from 1 to 6 mV at tt, and `make datasheet` the datasheet's table and plots from
the last sign-off run (`doc/datasheet_figures.rst` and `doc/plots/`). CI runs `.ci/run`, which does
the same as `make setup` and `make check` with an empty HOME.

A whole `.ci/run` on a fresh clone took 1495 s (24.9 minutes) of wall time on 8 cores, with an
empty HOME: 19 s for the tests, under 10 s for `signoff run signoff/pr_core.toml` (SIGNOFF PASS)
and the rest for `signoff run signoff/turtau.toml`, of which 1225 s were the spec rows and 239 s
the three planted faults. That is within the specification's aim of 30 minutes, but over the 20 minutes
that turtau architecture (Benches) plans for the stages beyond the specification; most of the
growth since the six-segment core (806 s) is the swing bench, now 68 transients for the four tones
at the five corners, over the 20 samples at 5 and at 100 Hz and at the two PVT points. It printed
SIGNOFF OPEN: every row that failed is listed in `signoff/pending`, and every fault was caught. The model bench takes about 2 minutes a
corner, most of it in the operating points that each AC run repeats. Every bench but `noise` uses ngspice's KLU solver, which cut one
operating point at ss_cold from about 6 minutes to 10 s.
