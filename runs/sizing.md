# Comparator sizing study

No candidate of this study holds every row of the specification on the schematic. Two points are named. `chosen` keeps the architecture's topology and the drawn nMOS input pair, so the layout can draw it with the compiler as it is. It meets the offset rows and the decision time at tt, ss_hot and ff_hot, and it misses the decision time at ss_cold, the energy row at every corner and the yield row, because at ss_cold it does not decide within 5 ns. `pmos_fast` is the closest point to the decision and yield rows. It is the complementary comparator with a pMOS input pair, which decides in 3.15 ns at ss_cold, 1.08 V and 1 mV, and in 3.70 ns at ss_cold, 1.0 V and 20 mV, and it misses the energy row by up to 141 fJ and the offset rows by up to 2.5 mV. Adopting it changes the architecture and needs the pMOS unit, so it stands on the pending list for a design review. Their figures and margins are below.

## Method

Every candidate is the netlist of `phetile.cells.double_tail_comparator.schematic` with its sizes and topology, plus wiring capacitors to `vss` of 6.35 fF on `dip` and `din` (the extracted wiring of the drawn input pair, `runs/input_pair.md`) and 2 fF on `latp` and `latn`. Every device carries the junctions of the drawn unit. The models and corners are those of the locked table, selected as signoff selects them. Decision time and energy come from `benches/decision.sp` and `benches/energy.sp`, the decks that signoff runs. The 20 mV figure is the decision bench at 20 mV and 1.0 V on nominal devices, which stands in for the yield bench until it is built. The tail fault is the first-stage tail switch narrowed to 0.42/0.35 um.

Offset is judged twice. The budget takes each group's sensitivity, the input offset moved by a 10 mV shift of the kit's own threshold term (`delvto`, which is where the kit draws its mismatch), times sqrt(2) and the kit's coefficient over the root of the group's area a side (5.456 mV um for `nfet_01v8_lvt`, 10.89 mV um for `pfet_01v8_lvt`, read from the kit). The Monte Carlo draws the kit's mismatch on every device with seeds 1 to 40, and each sample's offset is found by a bisection from plus and minus 200 mV in 14 steps of one 20 ns evaluation each, in one ngspice run. A step that is undecided after 20 ns ends that sample's search. A sample whose search ended so with its bracket wider than 1 mV is unresolved, counted and left out of the mean and sigma, because a comparator that never decides would read zero. The study's search is its own and is not the offset bench that Phetile architecture, section "Benches", describes, which is not built.

The full tables of every named candidate are in `runs/sizing_tables.md`, written by `python3 -m phetile.studies.sizing report --workers 6 --out runs/sizing_tables.md`, which `make sizing` runs with one worker a core. The searches that found the candidates are in `runs/sizing_search_*.md`, each headed by its command, and the device figures below are in `runs/sizing_devices.md` (`python3 -m phetile.studies.sizing devices`).

## Chosen point

`chosen` keeps the architecture's topology (`release`) and the drawn input pair, four 1.5/0.6 um units of two fingers a side. From the start point of Phetile architecture, section "Sizing start point", it takes pMOS of 0.5 um where they sit off (reset switches, first clock inverter, output pMOS), a smaller clock driver and first-stage tail, and narrower latch nMOS and release devices. Its sizes are the defaults of `Sizes`, and `netlists/double_tail_comparator.spice` is its netlist. All figures below are on the schematic with the wiring above, from `runs/sizing_tables.md`.

| row | limit | figure | margin |
|---|---|---|---|
| `decision_time`, tt | 3 ns | 2.66 ns | 0.34 ns |
| `decision_time`, ss_cold | 3 ns | no decision within 5 ns | missed |
| `decision_time`, ss_hot | 3 ns | 2.86 ns | 0.14 ns |
| `decision_time`, ff_hot | 3 ns | 1.89 ns | 1.11 ns |
| `offset_sigma`, 1.0 V | 5 mV | 4.56 (tt), 4.46 (ss_cold), 4.74 (ff_hot) mV | 0.26 mV |
| `offset_sigma_nominal`, tt, 1.2 V | 5 mV | 4.37 mV | 0.63 mV |
| `offset_mean`, tt, 1.2 V | 5 mV | -0.32 mV | 4.68 mV |
| `energy` | 150 fJ | 186 (tt), 210 (ss_cold), 187 (ss_hot), 229 (ff_hot) fJ | missed by 36 to 79 fJ |
| `yield` stand-in, 20 mV, 1.0 V | 5 ns | no decision (ss_cold), 2.91 ns (ss_hot) | missed at ss_cold |
| `noise_sigma` | 1 mV | not studied | |
| `area` | 1500 um2 | not drawn | |

The offset budget of `chosen` is 5.17 mV, over the design target of 4.2 mV for a true sigma, and its 40-sample sigma of 4.74 mV at ff_hot leaves no room for the 1.18 factor that 40 samples allow. The pair gives 3.99 mV of the budget, the latch pMOS 2.65 mV and the release pair 1.95 mV. At ff_hot the energy splits into 35 fJ in the clock buffer, 57 fJ in the first stage, 106 fJ in the second stage and 32 fJ in the output buffers, so the second stage's crowbar is where the next attempt must start.

## Closest point on the decision and yield rows

`pmos_fast` is the `pmos_first` topology (`doc/comparator.rst`) with a pMOS pair of four 4/0.35 um units of two fingers a side and a pMOS tail of 8/0.35 um in four fingers. Its other sizes are in `runs/sizing_tables.md`.

| row | limit | figure | margin |
|---|---|---|---|
| `decision_time` | 3 ns | 1.90 (tt), 3.15 (ss_cold), 2.38 (ss_hot), 1.56 (ff_hot) ns | missed at ss_cold by 0.15 ns |
| `offset_sigma`, 1.0 V | 5 mV | 5.43 (tt), 5.41 (ss_cold), 7.48 (ff_hot) mV | missed by up to 2.48 mV |
| `offset_sigma_nominal`, tt, 1.2 V | 5 mV | 5.33 mV | missed by 0.33 mV |
| `offset_mean`, tt, 1.2 V | 5 mV | 0.28 mV | 4.72 mV |
| `energy` | 150 fJ | 181.6 (tt), 139.0 (ss_cold), 208.4 (ss_hot), 290.9 (ff_hot) fJ | missed by up to 141 fJ |
| `yield` stand-in, 20 mV, 1.0 V | 5 ns | 3.70 (ss_cold), 2.12 (ss_hot) ns | 1.30 ns |

It is the only candidate that decides at ss_cold and 1.0 V, which is where the yield row is held, and the only one that comes within 5 % of the decision limit at ss_cold. Its energy is in the first stage (145 fJ at ff_hot) and its offset in the pMOS pair, whose coefficient is twice the nMOS one, so the dynamic-bias first stage and a larger pair are the next attempts on this topology. The compiler draws no pMOS array yet, and the topology departs from Phetile architecture, section "Double-tail comparator", so it is not the cell's default.

## Why the rows pull apart

The input pair sits at a gate voltage of VDD/2 with its source at ground, which at ss_cold and 1.08 V is below the threshold of `nfet_01v8_lvt`. Its drain current is 0.13 to 0.28 uA a um of width there, against 0.9 to 1.4 uA a um at tt (`runs/sizing_devices.md`). With 6.35 fF of wiring, the drain junctions and the second stage's gate on `dip`, a pair of 6 um a side takes several ns to move `dip` far enough to release the latch. A wider pair gains current in proportion but adds junction and gate charge on `dip`, and the widest pair of the searches (`fast`, 12 um a side) still took 4.29 ns. A pMOS pair (`pmos_pair`) has 0.45 to 0.66 uA a um at ss_cold for L = 0.35 um, but its coefficient is twice the nMOS one, so it needs four times the area for the same offset, and it reached 4.40 ns and 223 fJ with a budgeted offset of 6.8 mV.

At ff_hot and 1.2 V the energy is set by three things. The first stage discharges `dip` and `din` fully each cycle, and at the end of that the pair is in triode, so its channel charge (which grows with the area that offset asks for) is drawn too. The second stage's pMOS tail conducts into latch nodes that the release devices hold low until `dip` and `din` fall. And the `pfet_01v8_lvt` devices leak 0.67 uA a um when off at L = 0.35 um, against 0.15 at 0.5 um and 0.05 at 0.7 um, which at 1.2 V is 8 fJ a um of width each 10 ns period. The second-stage tail is also the offset lever. Narrowing it below the latch pMOS cut the crowbar, but it raised the latch pMOS sensitivity from 0.125 to 0.58 and the budget from 4.9 mV to 12.3 mV (`start` against `balanced`).

## Candidates

| candidate | topology | decision, worst of tt, ss_hot, ff_hot (ns) | decision, ss_cold (ns) | 20 mV at 1.0 V, ss_cold (ns) | energy, ff_hot (fJ) | offset budget (mV) | offset sigma, worst of 40 samples (mV) | unresolved samples at ss_cold, 1.0 V |
|---|---|---|---|---|---|---|---|---|
| `start` | release | 2.88 | none | none | 269.8 | 4.89 | 4.54 | 12 |
| `lean` | release | 4.12 | none | none | 163.3 | 5.42 | 4.88 | 21 |
| `fast` | release | 2.95 | 4.29 | none | 226.8 | 10.91 | 10.25 | 0 |
| `frugal` | release | 3.87 | none | none | 165.8 | 8.49 | 7.72 | 22 |
| `balanced` | release | 2.79 | none | none | 195.1 | 12.25 | 13.88 | 0 |
| `late_tail` | release_late | 3.28 | none | none | 181.1 | 6.25 | 5.64 | 0 |
| `pmos_trigger` | pmos_release | 3.67 | none | none | 183.4 | 3.87 | 3.62 | 40 |
| `pmos_pair` | pmos_first | 2.60 | 4.40 | none | 223.1 | 6.82 | 7.97 | 0 |
| `pmos_fast` | pmos_first | 2.38 | 3.15 | 3.70 | 290.9 | 5.95 | 7.48 | 0 |
| `chosen` | release | 2.86 | none | none | 228.7 | 5.17 | 4.74 | 0 |
| `balanced_2ff` | release | 2.54 | 4.55 | none | 179.3 | 10.19 | 9.29 | 0 |

"none" is no decision within the 5 ns evaluation. The offset sigma is the largest of the four Monte Carlo runs (tt at 1.2 V and 1.0 V, ss_cold and ff_hot at 1.0 V), over the resolved samples. A sample is unresolved when its search stays undecided for 20 ns with more than 1 mV of bracket left, which at ss_cold and 1.0 V means a comparator too slow to decide near its trip point. `pmos_trigger` resolved none there.

Best figure of each row over every candidate: decision at ss_cold 3.15 ns and 20 mV at 1.0 V in 3.70 ns (`pmos_fast`), energy at ff_hot 163.3 fJ (`lean`), offset sigma 3.62 mV (`pmos_trigger`, which does not decide at ss_cold). No two of these come from one candidate.

`balanced_2ff` is `balanced` with 2 fF on `dip` and `din`, as if the pair's drain routing were short. The 4.35 fF less made ss_cold decide (4.55 ns) and saved 16 fJ at ff_hot. That is the gain on offer from shorter drain routing in the compiler.

The three topology changes were each judged by a search and a named candidate. `release_late` drives the second-stage tail from a later clock phase, `pmos_release` feeds the latch through pMOS triggers gated by `dip` and `din`, and `pmos_first` is the complementary comparator with a pMOS pair. Only the pMOS pair moved the ss_cold decision near 3 ns. `pmos_fast`, with 16 um of pMOS a side and an 8 um tail, decides in 3.15 ns there, but its pair's channel charge puts 145 fJ in the first stage at ff_hot, and its offset budget is 5.95 mV at four times the nMOS pair's area. The pMOS triggers gave the lowest offset budget (3.9 mV) but never decided at ss_cold within 5 ns. The dynamic-bias first stage that the architecture names as a lever was not tried, and it stays on the pending list.

## Searches

Each search draws 96 candidates of one topology, every lever from its list in `LEVERS` of `phetile/studies/sizing.py`, from the lean sizes `LEAN`, with a fixed seed. It screens each by its slowest decision over the named corners and its energy at ff_hot, and sorts them by the larger of the two over its limit. No search judges offset, so the named candidates were then judged in full by the report.

| record | command | outcome |
|---|---|---|
| `runs/sizing_search_release_cold.md` | `search release --count 96 --seed 7` | fastest ss_cold decision 3.92 ns, at 246 fJ; `fast` is its first row |
| `runs/sizing_search_pmos_release_cold.md` | `search pmos_release --count 96 --seed 7` | no candidate decided at ss_cold within 5 ns |
| `runs/sizing_search_pmos_first_cold.md` | `search pmos_first --count 96 --seed 7` | first row 4.40 ns at 223 fJ (`pmos_pair`); fastest 3.15 ns at 291 fJ (`pmos_fast`) |
| `runs/sizing_search_release_warm.md` | `search release --count 96 --seed 11 --corners tt,ss_hot --pairs ...` | best 3.12 ns at 179 fJ; `balanced` is its first row with the latch pMOS raised to 2/0.35 um of two fingers, and `frugal` is its eighth row |
| `runs/sizing_search_pmos_release_warm.md` | `search pmos_release --count 96 --seed 11 --corners tt,ss_hot --pairs ...` | best 3.67 ns at 183 fJ; `pmos_trigger` is its first row |
| `runs/sizing_search_release_late_warm.md` | `search release_late --count 96 --seed 13 --corners tt,ss_hot --pairs ...` | best 3.28 ns at 181 fJ; `late_tail` is its first row |

The `--pairs` list of the last three is `1.5/0.6x2,2/0.6x2,1.5/0.8x2,1.5/1x2,2/0.8x2`, smaller pairs than the defaults, for lower energy. `chosen` came from none of them. It is `start` with the leakage and clock changes that a scripted screen of six variants (not committed) showed to cost no speed at tt and ss_hot. `lean` is the base of every search.

## Tail fault

With the first-stage tail at 0.42/0.35 um, `chosen` decides in 3.52 ns at tt, 3.95 ns at ss_hot and 2.55 ns at ff_hot, against 2.66, 2.86 and 1.89 ns without it, so the fault pushes tt and ss_hot past 3 ns on the schematic and is not a miss there. ss_cold already fails without the fault. For `pmos_fast`, whose tail is a pMOS, the same narrowing gives 4.09 ns at tt, 2.86 ns at ff_hot and no decision at ss_cold or ss_hot.

## Offset budget against Monte Carlo

The budget reads 9 to 18 % above the 40-sample sigma at tt and 1.2 V for every candidate. Sampling error at 40 samples does not explain a bias of one sign over eleven candidates, and its cause was not found, so the budget is taken as the conservative figure. With mismatch on the pair alone, the pair's budget and a 40-sample Monte Carlo agree within the sampling error (`test_sensitivity_budget_against_a_direct_montecarlo` in `tests/test_sizing.py`). The architecture estimated 3.7 mV for the latch pMOS pair at a sensitivity of 0.2. The start point measures a sensitivity of 0.125 and a share of 2.3 mV.

## Against the architecture's start table

Phetile architecture, section "Sizing start point", gives 2.54 ns at ss, -40 C and 1.08 V for a 6/0.6 pair with no junctions and no wiring. The start point here (`start`), with junctions and 6.35 fF on `dip` and `din`, gave no decision within 5 ns there. The chosen point without wiring takes 3.75 ns at ss_cold in `signoff run signoff/double_tail_comparator.toml` (item `decision_time/schematic`). The architecture does not state its other sizes, so the difference is recorded and not explained.

## Not done

The noise row, the yield bench with its 40 samples, and the offset bench are not built, so their rows were judged only through the stand-ins above. The dynamic-bias first stage was not simulated. The pMOS devices' junctions take the nMOS unit's geometry, because the pMOS unit is not drawn yet. Wiring other than on `dip`, `din`, `latp` and `latn` (the tail node and the clock nets) is left out, so every figure here is optimistic against the extracted layout.
