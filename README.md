# Phetile

Phetile is a Python library of SKY130 layout primitives and a small array compiler for comparators at reduced supply. Every cell is described once, as a Python object, and that object writes its GDS (drawn with klayout.db), the SPICE netlist that LVS holds the layout to, and a record of each device's position. The first block is a double-tail latch comparator for a 1.2 V supply that must still work at 1.0 V.

## Commands

| command | what it does |
|---|---|
| `make` | writes every layout, netlist and position record under `build/` from source |
| `make check` | installs the test dependencies, runs the pytest suites, `make check-layout` and `signoff run` on each configuration in `signoff/` |
| `make check-layout` | reads the GDS of every cell with an input pair and fails unless its groups share a centroid, as the reference manual's page on layout checks states |
| `make sizing` | runs both attempts of the comparator sizing study on its schematic and writes `runs/sizing_tables.md`, `runs/sizing_second_tables.md`, the leakage table `runs/sizing_leakage.md` and the bias branch's table `runs/sizing_bias.md` (outside CI; the committed tables took 29 and 41 minutes, run together with 3 and 5 worker processes) |

Both run on a fresh machine of the project's kind, which carries the sky130A PDK under `$PDK_ROOT`, KLayout, Magic, netgen and ngspice. The Python packages `klayout` and `numpy` come from PyPI, and `pytest` for the tests.

## Sign-off

Sign-off is the `signoff` command installed on the machine, which the project needs and does not ship. It runs the PDK's DRC and LVS, extracts parasitics and runs the benches against the specification tables in `signoff/*.limits.toml`, which are locked copies and are never edited here. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on the items listed in `signoff/pending`, each with its reason, and CI prints that list.

## Array compiler

```
python3 -m phetile.array DABBAD/DBAABD --out build/cases --name array_dabbad
```

The pattern lists rows top first, separated by `/`. Each capital letter is one unit device of its group, and `D` is a dummy with every terminal on the body net. The command writes `NAME.gds`, `NAME.spice` and `NAME.csv`, and the cell it writes is closed in a p-tap ring on the body net, so it passes DRC and LVS on its own. A malformed pattern, a size under the floor and an array too large for its ring to keep LU.2 exit with status 2 and one line saying why, and write no file.

| option | default | meaning |
|---|---|---|
| `--device` | `nfet_01v8_lvt` | device of every unit; `pfet_01v8_lvt` is refused until the pMOS unit is drawn |
| `--w` | 1.5 | unit width over all fingers, in um |
| `--l` | 0.6 | gate length, in um (0.35 at least) |
| `--nf` | 2 | fingers a unit |
| `--bare` | off | leaves out the ring, for an array placed inside a parent cell that ties the body; such a cell fails DRC (LU.2) and LVS on its own |

`make` draws each size case of `tests/cases/array_sizes.tsv` with this command, and `signoff/double_tail_comparator.toml` lists every case as a cell, so each is held to DRC and LVS.

## Comparator

```
python3 -m phetile.cells.double_tail_comparator build/double_tail_comparator
```

writes the comparator's schematic netlist, which `make` builds and signoff simulates until the layout is drawn. Its sizes come from the sizing study (`python3 -m phetile.studies.sizing`), whose results are in `runs/sizing.md`.

The reference manual is in `doc/`.
