# turtau

turtau is the AC-coupled input stage of an ECG or EEG channel of a wearable biopotential chip on
SKY130 (sky130A, 1.8 V devices). It is a capacitive-feedback band-pass amplifier with a gain of
C1/C2 = 20 pF / 0.2 pF. Its high-pass corner near 1 Hz is set by two pseudo-resistor chains of
several hundred gigaohms, biased from a self-biased current source that follows the PMOS sheet
specific current and tuned in four steps by two static pins.

```
 sel1 sel0 --> tune_decode --> t1..t3, t1_b..t3_b
                                    |
 sbcs <--sinks I_B 20 pA-- tune_mirror (PMOS, /1 /2 /3 /4) --sources Ibias--> fvref_ref (P_REF)
                                                                                  | vref
 inp --|C1|--+-- ota.inp      pr_side: vcm -- 3 x (pr_seg, fvref_fol) -- ota.inp  |
             +--|C2|-- vcm                                                         |
 inn --|C1|--+-- ota.inn      pr_side: out -- 3 x (pr_seg, fvref_fol) -- ota.inn <-+
             +--|C2|-- out
 ib (bench sinks 250 nA) --> ota tail          ota.out = out --> 5 pF (bench)
```

The design is explained in `doc/design_note.rst`, the review findings and the runs that cover
them in `doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | electrodes, AC-coupled through C1 |
| vcm | input | fixed reference for the + side, 0.85 V, fed through a source resistance |
| out | output | amplified signal around vcm, drives 5 pF |
| ib | input | the bench sinks 250 nA for the OTA |
| sel1, sel0 | input | static setting: 00 full, 01 half, 10 third, 11 quarter |

## Results

Schematic figures from `signoff run signoff/turtau.toml` (kind models, every block as
transistors, with the kit's well diodes and estimated wire loads), at the typical corner
(tt, 1.8 V, 27 C) and the worst of the five corners. Nothing here is extracted from a layout
or taken from a model.

| row of the specification | limit | tt | worst corner |
|---|---|---|---|
| (1) high-pass corner, full setting | 0.5 to 4 Hz | 1.60 Hz | 1.42 Hz (ss_cold), 2.27 Hz (ff_hot) |
| (1) same, 20 mismatch samples at tt | 0.5 to 4 Hz | | 1.20 to 2.22 Hz |
| (2) full over quarter-setting corner | at least 2.0 | 3.95 | 2.28 (fs_hot) |
| (3) full-setting corner over 0 to 70 C | at most 3 | 1.48 | 1.58 (ff_hot) |
| (4) passband gain at 100 Hz | 38.0 to 40.5 dB | 39.56 dB | 39.54 to 39.59 dB |
| (5) upper -3 dB frequency | at least 1 kHz | 1878 Hz | 1713 Hz (fs_hot) |
| (6) input-referred noise, 1 Hz to 1 kHz | at most 12 uVrms | 4.99 uVrms | tt only |
| (7) supply current | at most 2.0 uA | 1.00 uA | tt only |
| (7) start-up time | at most 250 ms | 0.010 ms | 0.011 ms (ss_cold) |
| phase margin | at least 60 deg | 86.9 deg | 86.6 deg (ff_hot) |
| whole IP, 100 Hz tone in a transient | 38.0 to 40.5 dB | 39.55 dB | 39.54 to 39.60 dB |
| CMRR at 50 Hz, 20 mismatch samples (stretch) | at least 60 dB | | 76.4 dB (sample 5) |
| model agreement, logic and flow rows | | not built yet | |

The tuning steps meet 2, 3 and 4 within 20% at tt, ss_cold and sf_cold, but not at 70 C: at
fs_hot the full setting's corner is 1.60, 1.98 and 2.28 times the half, third and quarter
settings' (project stretch rows). Well leakage lowers the resistance of the low settings when hot.

The rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Set-up

Required tools, as installed on the chip machine: `signoff` (the project's sign-off command),
ngspice 45, the SKY130 kit under `$PDK_ROOT` and Python 3.11. Only a run that ends in
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

```
make setup        # installs the Python packages of requirements.txt and any missing apt tools
make check        # runs the tests (make test) and the whole sign-off (make signoff)
```

`make ac` (or any other bench name) runs one bench at one corner (`CORNER=tt` by default) through
`signoff sim`. `make cells` regenerates the typed-out cells (`cap_c1`, `pr_chain`, `pr_wells`,
`pr_side` and `sbcs`), and `make gmid` the gm/ID tables.
CI runs `.ci/run`, which does the same with an empty HOME.

A whole `signoff run signoff/turtau.toml` took 764 s (12.7 minutes) of wall time on 8 cores, of
which 715 s were the specification's benches and 48 s the planted start-up fault.
