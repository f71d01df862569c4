# Phetile

Phetile is a Python library of SKY130 layout primitives and a small array compiler for comparators at reduced supply. Every cell is described once, as a Python object, and that object writes its GDS (drawn with klayout.db), the SPICE netlist that LVS holds the layout to, and a record of each device's position. The first block is a double-tail latch comparator for a 1.2 V supply that must still work at 1.0 V.

## Setting up

A fresh machine of the project's kind carries the sky130A PDK under `$PDK_ROOT`, KLayout, Magic, netgen, ngspice and the `signoff` command. Two commands then do everything:

| command | what it does |
|---|---|
| `make` | writes every layout, netlist and position record under `build/` from source |
| `make check` | installs the Python packages (`klayout`, `numpy` and `pytest` from PyPI), runs the tests, the layout checks and the sign-off |

`.ci/run` runs the two in that order on a clean clone and prints `signoff/pending` at the end.

## Make targets

The times are wall times on a machine of 8 cores, each target run alone in a built checkout at the tree that adds this table, except `make test`, which ran beside other work. Those of `make montecarlo` and `make sizing` are from their last runs, in `runs/montecarlo.md` and `runs/sizing.md`.

| target | what it writes or runs | time |
|---|---|---|
| `make` (`make views`) | the GDS, netlist and position record of every cell and compiler size case under `build/` | 6 s |
| `make setup` | `pip install -e ".[test]"`, once | 5 s |
| `make test` | the pytest suites under `tests/` | 2 min |
| `make check-layout` | the centroid check on every cell that holds an input pair and the guard-ring check on every ringed cell, read from their GDS | 1.4 s |
| `make signoff` | `signoff run` on every configuration in `signoff/`, into `build/signoff/` | 2.4 min (14 CPU min) |
| `make check-symmetry` | holds mirrored nets of the comparator's extracted netlist to equal wiring within 0.1 fF, so it runs after `make signoff` | 0.2 s |
| `make check-wiring` | holds each net of the comparator's extracted netlist to the compact wiring model, so it runs after `make signoff`; both checks print a miss that `signoff/pending` lists and do not fail on it | 0.3 s |
| `make check` | `make test`, `make check-layout`, `make signoff`, `make check-symmetry` and `make check-wiring` in that order | about 5 min |
| `make netlists` | copies the built netlist of every signed-off cell to `netlists/`, where `[[rebuilt]]` compares it with the build | under 1 s |
| `make extraction-budget` | the offset sensitivity budget on the last `make signoff`'s extraction at every corner and supply, into `build/extraction_budget/budget.json` | 2.1 min on 7 workers (14 CPU min) |
| `make layout-report` | `runs/comparator_layout.md`: every row on the schematic beside the last `make signoff`, the expected offset sigma from `make extraction-budget`, which it runs first, the noise bench on both, the gap of each row, the wiring per net against its budget and a picture | 1.5 min (11 CPU min) for the deck benches, and 2 min more for the noise bench on the schematic, timed beside other work |
| `make trip` | `runs/trip_point.md`: the sense inverter's trip point against the latch's balance point at every corner; it fails while the rule is missed | 20 s |
| `make noise` | `runs/noise.md`: the noise bench on the schematic and on the last `make signoff`'s extraction at every corner and supply, and the share of each device group | 4.7 min with `make noise-probit` after it, on 4 workers (15 CPU min), at the reset repair's layout |
| `make noise-probit` | adds to `runs/noise.md` a probit fit of decision counts at tt and 1.2 V beside the noise figure | 1.5 min (4 CPU min) |
| `make montecarlo` | 500 offset samples at every corner and both supplies and 500 yield samples at ss_cold and ss_hot on the extraction into `build/montecarlo`, then `runs/montecarlo.md` and its histograms | 18 min on 8 cores (2.2 CPU hours), beside a pytest run for part of it, on the extraction of the reset repair's layout |
| `make sizing` | the three attempts of the sizing study on the schematic: `runs/sizing_tables.md`, `runs/sizing_second_tables.md`, `runs/sizing_third_tables.md`, `runs/sizing_third_review_tables.md`, `runs/sizing_third_chosen_tables.md`, `runs/sizing_leakage.md` and `runs/sizing_bias.md` | 29 and 41 min for the first two attempts, run together, and 30 min for the third on 8 workers |
| `make clean` | removes `build/` | |

`make montecarlo`, `make noise` and `make sizing` run outside CI and are best started in the background.

## Sign-off

Sign-off is the `signoff` command installed on the machine, which the project needs and does not ship. It runs the PDK's DRC and LVS, extracts parasitics and runs the benches against the specification tables in `signoff/*.limits.toml`, which are locked copies and are never edited here. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, each with its reason, and CI prints that list.

## Array compiler

```
python3 -m phetile.array DABBAD/DBAABD --out build/cases --name array_dabbad
```

The pattern lists rows top first, separated by `/`. Each capital letter is one unit device of its group, and `D` is a dummy with every terminal on the body net. The command writes `NAME.gds`, `NAME.spice` and `NAME.csv`, and the cell it writes is closed in a tap ring on the body net (a p-tap ring for nMOS, an n-tap ring for pMOS), so it passes DRC and LVS on its own. A malformed pattern, a size outside its bounds, NaN, infinity, a non-number and an array too large for its ring to keep LU.2 each exit with status 2 and one line that names the option, the value given and the bound, and write no file. Sizes are checked before anything is drawn.

| option | default | bounds | meaning |
|---|---|---|---|
| `--device` | `nfet_01v8_lvt` | `nfet_01v8_lvt` or `pfet_01v8_lvt` | device of every unit |
| `--w` | 1.5 | 0.42 to 29 um a finger | unit width over all fingers, in um |
| `--l` | 0.6 | 0.35 to 20 um | gate length, in um |
| `--nf` | 2 | 1 to 16, and nf times L at most 20 um | fingers a unit |
| pattern | | 8 rows of 32 units | placement |
| `--bare` | off | | leaves out the ring, for an array placed inside a parent cell that ties the body; such a cell fails DRC (LU.2) and LVS on its own |
| `--facing` | off | two fingers a unit, one or two rows, fingers of at least 1 um | turns the rows' drains into one channel between them, with split contacts, so that no drain wire runs beside a source or gate wire (`doc/array.rst`) |

The floor of 0.42 um a finger is difftap.2 and 0.35 um is the project's floor on L. A finger wider than 29 um, twice the ring's 14.5 um LU.2 reach, has its middle out of reach of the ring above and below. The kit's models of both devices end at L = 20.2 um. The finger count, the gate span of a unit and the pattern's extent are practical bounds. Sixteen fingers of 20 um drew a row 10 mm long whose DRC had not finished after 8 minutes, while the largest rows that keep their ring within the bounds, 32 units of 16 fingers of 23 um at L = 0.35 um (327 um by 30 um) and of 16 fingers at L = 1.25 um (788 um by 30 um), passed `signoff run --only drc` in 23 s and 19 s.

`make` draws each size case of `tests/cases/array_sizes.tsv` with this command, and `signoff/double_tail_comparator.toml` lists every case as a cell, so each is held to DRC and LVS.

## Comparator

```
python3 -m phetile.cells.double_tail_comparator build/double_tail_comparator
```

writes the comparator's layout, its netlist and its position record at the default of `Sizes`, the sizing study's point `third_direct_reset`. Signoff holds that layout to DRC, LVS and extraction and runs every bench on its extracted netlist. The sizes come from the sizing study (`python3 -m phetile.studies.sizing`, `runs/sizing.md`), and the rows on the schematic and on the extraction, with the extracted wiring against its budget, are in `runs/comparator_layout.md`.

The reference manual is in `doc/`.
