# samsha

samsha (Sampled Analog Macros for SHaping) is a Python library of layout primitives for the IHP SG13G2 1.2 V CMOS process, and the discrete-time shaper built from them. The shaper is the fourth-order charge-sharing IIR low-pass filter of A Charge-Sharing IIR Filter With Linear Interpolation and High Stopband Rejection, clocked at fs = 10 MHz. Every cell is drawn on the kit's SG13_dev PCells with klayout.db, checked against the kit's own DRC deck, matched against a schematic written from its sizes, extracted, and measured again on the extracted netlist.

## Building and checking

```
make
make check
```

`make` builds every layout, netlist and view from source for the default profile (profiles/shaper.toml). `make check` installs what the tests need into .venv, builds, runs pytest, and runs the three sign-off configurations (signoff/primitives.toml, signoff/gmcell.toml and signoff/shaper.toml) whole on what was just built. After the primitives sign-off, `make pexcheck` compares the project's own extraction of every cell with the sign-off extraction, pair of nets by pair of nets. `make ratios` runs the ratio study, the exact charge model over a grid of capacitor ratios with the switch capacitance of every node, and rewrites sizing/shaper.toml, doc/ratios and the comparison of the conventional filter in doc/proof, in about 8 minutes on seven cores. `make proof` runs the proof study, in which ideal-switch testbenches are held against the reference paper's equations and the exact charge model at those ratios. It rewrites the other tables and plots in doc/proof in about 2 minutes on one core. pytest runs a short form of both. `make gmid` rewrites the gm/Id table of the gm-cell's unit devices (doc/datasheets/gmid.csv) from the kit's models at the three corners. signoff/gmcell.toml holds one short real-load run and one short held-output run of the gm-cell a corner, with its two faults, and `make check` runs it. The rest of the gm-cell's characterisation (the 10 us real-load record with its gain and distortion terms, the settling, the start from a supply ramp and from a cold start against a 20 us start, and the noise) is in signoff/gmcell_char.toml, which `make gmcell-char` runs and CI does not. The shaper's schematic characterisation is in signoff/shaper_char.toml and CI does not run it: `make shaper-long` runs the long multi-tone reference run at tt (with a ten times smaller step and without the output load as well, about 40 minutes on three cores), `make shaper-parts` the settling, open-bit and history-node benches at ss and ff, and `make shaper-cost` times 3 us of the block on one thread at each corner. `python -m samsha.longrun` writes the long run's response table and plot into doc/datasheets from the folder that `make shaper-long` leaves. `make check` prints signoff/pending, the list of what is not met or not built yet, and fails when any sign-off run or the extraction comparison fails. pytest lists each known miss (a strict xfail) with its reason in the same output. Every ngspice run of the package and its tests fails on an error, on a convergence aid such as gmin stepping, and on any warning that is not on the short list of harmless ones in samsha.sim. CI runs .ci/run, which calls `make check`.

Sign-off is the command `signoff`, which the project needs installed on the machine. It runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists at every corner of the specification and holds each figure against its limit. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Requirements

| tool | use |
|---|---|
| IHP SG13G2 kit at $PDK_ROOT/ihp-sg13g2 | PCells, layer table, rules, ngspice models, Magic technology |
| Python 3.11 with venv | the package; make installs numpy, scipy, jinja2, optuna, pymoo, matplotlib, klayout and pytest from PyPI |
| Magic | LEF and the project's own extraction |
| ngspice | benches |
| signoff | the project's sign-off |

Every Python package that the project names is served by PyPI, so none is replaced.

## Cells

| cell | kind | ports | drawn size |
|---|---|---|---|
| tg_n4p8 | transmission gate | a b en enb vdd vss | nMOS 4 um, pMOS 8 um, L 0.13 um, 4 fingers |
| tg_n12p24 | transmission gate | a b en enb vdd vss | nMOS 12 um, pMOS 24 um, L 0.13 um, 8 fingers |
| tg_n36p72 | transmission gate | a b en enb vdd vss | nMOS 36 um, pMOS 72 um, L 0.13 um, 6 fingers |
| tg_n24p48 | transmission gate | a b en enb vdd vss | nMOS 24 um, pMOS 48 um, L 0.13 um, 4 fingers |
| tg_n20p40 | transmission gate | a b en enb vdd vss | nMOS 20 um, pMOS 40 um, L 0.13 um, 4 fingers |
| guardring_ptap | guard ring around a test nMOS | ring d g s | 10 um by 10 um inside |
| caparray_bin4 | capacitor array, 4 binary bits | top bot0 bot1 bot2 bot3 vss | 15 cap_cmim units of 8.11 um (1, 2, 4, 8), 20 dummies |
| caparray_cs | the shaper's Cs: code bits and switched parts | top bot0 to bot5 vss | 15 cap_cmim units of 8.11 um (1, 2, 4 and 4, 2, 2) from sizing/shaper.toml, 20 dummies |
| caparray_ch1, caparray_ch4 | the shaper's CH1 and CH4 | top bot0 vss | 3 cap_cmim units of 8.11 um each from sizing/shaper.toml, 12 dummies |
| caparray_cih | the three incremental capacitors of one history capacitor, switched at their top plates | top0 top1 top2 bot vss | 15 cap_cmim units of 8.11 um (5, 5, 5) from sizing/shaper.toml, 20 dummies |
| pair_n8 | interdigitated nMOS pair | da db ga gb s b | 8 um a side, L 0.5 um, 4 fingers a side, ABBA, a dummy finger at each end |
| pair_p16 | interdigitated pMOS pair | da db ga gb s b | 16 um a side, L 1 um, 8 fingers a side, ABBAABBA, a dummy finger at each end |
| mirror_n1x1 | nMOS current mirror 1:1 | iin iout s b | 8 um and 8 um, L 8 um, 4 fingers each, a dummy finger at each end |
| mirror_p1x4 | pMOS current mirror 1:4 | iin iout s b | 4 um and 16 um, L 1 um, 2 and 8 fingers, a dummy finger at each end |
| rppd_20k | rppd bias resistor | p n b | 4 straight segments of 0.5 um by 9.5 um in series |
| rppd_200k | rppd bias resistor | p n b | 20 straight segments of 0.5 um by 19.5 um in series |
| gmcell | pseudo-differential inverter gm-cell with its constant-gm reference and a replica-biased common-mode loop | inp inn outp outn vcm start ph2 ph2b ph4 ph4b vdd vss | schematic only; per half an inverter of 3 nMOS fingers of 1 um / 4 um and 3 pMOS fingers of 4 um / 4 um |
| shaper | the fourth-order charge-sharing filter, two halves with the gm-cell and the phase drivers | inp inn outp outn vdd vss ph1 to ph5 pis1 to pis3 pih1 to pih3 code0 to code2 start | schematic only; 197 transistors (shaper page) |
| shaper_load | the shaper less its gm-cell, the load of the gm-cell's benches | h1p h1n outp outn vcm vdd vss ph1 to ph5 pis1 to pis3 pih1 to pih3 code0 to code2 start | schematic only, never drawn |

The sizes are set in sizing/primitives.toml, sizing/gmcell.toml and, for the shaper's switches and drivers, sizing/shaper_cell.toml. The schematics in cells/ are written from them by `python -m samsha.netlist`, never from the layout. The gm-cell's and the shaper's benches in benches/ are written by `python -m samsha.benches` from the templates in benches/gmcell/ and benches/shaper/ and the phase table of samsha.schedule. The LEF views in lef/ and the xschem symbols in xschem/ are generated, committed, and compared with a fresh build at every sign-off. After a change to a cell, `make update-views` copies the fresh views over the committed ones.

| folder | contents |
|---|---|
| samsha/ | the package: kit, profile, phase schedule, charge models, layout generators, netlists, views, bench runner and measures, own layout rules, ratio and proof studies |
| profiles/ | block profiles |
| sizing/ | drawn sizes, the source of every layout and schematic, and the shaper's capacitor ratios |
| cells/ | schematic subcircuits |
| benches/ | ngspice decks, the Jinja2 templates of the ideal-switch proof testbenches and the switch-side bench of the ratio study |
| scripts/ | Magic Tcl for LEF and extraction |
| signoff/ | sign-off configurations, the specification's locked limits and the pending list |
| lef/, xschem/ | committed views |
| doc/ | reference manual, datasheets, design review |
| tests/ | pytest; cases/ holds inputs written here, fixtures/ files from elsewhere, faults/ deliberate-bug patches |

Built files go to build/: GDS in build/gds, fresh views in build/lef and build/xschem, the project's own extracted netlists in build/pex, the sign-off extraction that `make pexcheck` compares them with in build/extracted, and the sign-off reports in build/signoff.
