# Comparator sizing study

No candidate of either sizing attempt holds every row of the specification on the schematic. The second attempt chose `second_reset_min`, its point whose largest relative miss over the binding rows is the smallest (1.45, the energy at ff_hot). The cell's default is now `drawn`, that point with wider reset switches and `CK2N` (section "Drawn point"). It keeps the architecture's `release` topology with a pair of four 4/0.35 um units of two fingers a side. With the drawn pair's 6.35 fF on `dip` and `din` it decides 1 mV in 1.65 to 2.51 ns at tt, ss_hot and ff_hot but takes 4.14 ns at ss_cold, draws 163 to 217 fJ, and decides 20 mV at ss_cold and 1.0 V in 6.56 ns. Its offset sigma over 40 samples is 4.55 mV at tt and 1.2 V and 4.86 to 5.04 mV at 1.0 V. This is the second of three attempts, and the pending rows give these figures. The first attempt's points, `chosen` and `pmos_fast`, are kept below with their tables.

## Method

Every candidate is the netlist of `phetile.cells.double_tail_comparator.schematic` with its sizes and topology, plus wiring capacitors to `vss` of 6.35 fF on `dip` and `din` (the extracted wiring of the drawn input pair of 1.5/0.6 units, `runs/input_pair.md`) and 2 fF on `latp` and `latn`. Every candidate of the second attempt is judged once more as its `_2ff` twin, with 2 fF on `dip` and `din`, the floor that shorter drain routing could reach. Every device carries the junctions of the drawn unit. The models and corners are those of the locked table, selected as signoff selects them. Decision time and energy come from `benches/decision.sp` and `benches/energy.sp`, the decks that signoff runs, and the study splits the energy deck's supply into the clock buffer, the first stage, the second stage, the output buffers and the bias branch. The 20 mV figure is the decision bench at 20 mV and 1.0 V on nominal devices with its evaluation stretched to 20 ns, which stands in for the yield bench until it is built, so a slow candidate still has a figure. The tail fault is the first-stage tail switch narrowed to 0.42/0.35 um. The reset figure is the higher output 50 ps before the next clock edge, after a 20 mV decision of either sign over a 20 ns evaluation and the 5 ns reset of the 100 MHz clock, at 1.0 V. The port table has both outputs low in reset, and the ranking holds that figure against VDD/2.

Offset is judged twice. The budget takes each group's sensitivity, the input offset moved by a 10 mV shift of the kit's own threshold term (`delvto`, which is where the kit draws its mismatch), times sqrt(2) and the kit's coefficient over the root of the group's area a side (5.456 mV um for `nfet_01v8_lvt`, 10.89 mV um for `pfet_01v8_lvt`, read from the kit). The Monte Carlo draws the kit's mismatch on every device with seeds 1 to 40, and each sample's offset is found by a bisection from plus and minus 200 mV in 14 steps of one 20 ns evaluation each, in one ngspice run. A step that is undecided after 20 ns ends that sample's search. A sample whose search ended so with its bracket wider than 1 mV is unresolved, counted and left out of the mean and sigma, because a comparator that never decides would read zero. The study's search is its own and is not the offset bench that Phetile architecture, section "Benches", describes, which is not built.

The tables of the first attempt are in `runs/sizing_tables.md`, written by `python3 -m phetile.studies.sizing report --candidates first --workers 3 --out runs/sizing_tables.md`, and those of the second in `runs/sizing_second_tables.md`, written by `python3 -m phetile.studies.sizing report --candidates second --workers 5 --out runs/sizing_second_tables.md`. The two ran together on the 8 cores and took 29 and 41 minutes. `make sizing` runs both with one worker a core. Both sets of tables were written before the energy deck counted the charge of the `clk` pin, so their energy figures are those of the `vdd` source alone; the deck now adds the pin (5.7 to 7.4 fJ on the extracted layout) and `make sizing` adds a `pin` column. The searches that found the first attempt's candidates are in `runs/sizing_search_*.md`, each headed by its command, the device figures below are in `runs/sizing_devices.md` (`python3 -m phetile.studies.sizing devices`), the leakage table in `runs/sizing_leakage.md` (`python3 -m phetile.studies.leakage`) and the bias branch's table in `runs/sizing_bias.md` (`python3 -m phetile.studies.bias`).

## Second attempt

The second attempt started from the best point of Phetile architecture, section "What the first sizing attempt left", and worked its levers: a current limit on both tails from a bias branch inside the block, longer pMOS where they sit off with VDD across them, and an output stage that does not conduct through while `latp` and `latn` rise together. Every figure below is from `runs/sizing_second_tables.md` unless it names another run.

### Start point

`late_start` is the architecture's point (`release_late`, pair 3.5/0.35 um of two fingers, sense and output pMOS at 0.84/0.5, release devices 0.42/0.5, the latch of `start`). At the 2 fF floor, where the architecture measured it, it decides in 3.30 ns at ss_cold against 3.25 ns (1.5 % over) and draws 151.4, 138.9, 163.4 and 205.0 fJ at tt, ss_cold, ss_hot and ff_hot against 148, 136, 160 and 204 fJ (2.3 % over at most). `test_late_start_reproduces_the_architecture_figures` holds these within 5 %. The report found two things that the architecture does not state. `late_start` gives no decision at ss_hot (the losing output crosses VDD/2), and its outputs stay high after the 5 ns reset at ss_cold and ss_hot at 1.0 V. Its offset sigma is 7.77 mV at tt and 1.2 V and 33.1 mV at ss_cold and 1.0 V, because the late second-stage tail starts after `dip` and `din` have both fallen far, so the latch decides on its own mismatch.

### Candidates

| candidate | change from the one above it | decision tt, ss_cold, ss_hot, ff_hot (ns) | energy tt, ss_cold, ss_hot, ff_hot (fJ) | 20 mV, ss_cold, 1.0 V (ns) | offset sigma, worst of 4 (mV) | outputs reset at 1.0 V |
|---|---|---|---|---|---|---|
| `late_start` | the architecture's point | 2.24, 3.60, none, 1.68 | 166.7, 157.2, 175.8, 218.0 | 4.82 | 33.12 | no (ss_cold, ss_hot) |
| `late_lean` | lean latch, pair 2.5/0.35 x2 | 2.03, 4.12, 2.33, 1.50 | 143.2, 147.1, 148.6, 195.4 | 6.35 | 10.86 | yes |
| `short_pair` | `late_lean` in `release` | 2.08, 4.16, 2.45, 1.55 | 151.7, 153.9, 156.5, 193.3 | 6.42 | 10.76 | no (ss_hot) |
| `second_balanced` | pair 4/0.35 x2, latch tail 1.5/0.35, release 0.6/0.35 | 2.17, 4.12, 2.72, 1.66 | 170.8, 163.3, 178.9, 214.0 | 6.56 | 4.89 | no (ss_cold, ss_hot) |
| `second_offset` | release 0.84/0.35, latch tail 2/0.35 x2, latch pMOS 1/0.35 | 2.33, 4.67, 2.79, 1.72 | 177.0, 171.3, 184.8, 218.9 | 7.70 | 3.74 | no (ss_cold, ss_hot) |
| `second_leakage` | latch tail and clock driver pMOS 2/0.5 x2 | 2.38, 4.41, none, 1.84 | 176.5, 166.6, 184.9, 216.0 | 7.09 | 4.76 | no (ss_cold, ss_hot) |
| `second_limited` | bias branch, limiters on both tails | 3.83, none, 4.57, 3.32 | 228.7, 198.9, 224.7, 278.7 | 9.75 | 5.56 | no (ss_hot) |
| `second_limited_latch` | limiter on the second-stage tail only | 2.30, 4.36, 2.82, 1.79 | 179.9, 169.4, 183.4, 222.6 | 7.03 | 4.58 | no (ss_cold, ss_hot) |
| `second_keeper` | clocked sense inverters with keepers | 2.30, 4.23, none, 1.79 | 177.9, 168.6, 185.9, 222.3 | 6.75 | 4.89 | no (ss_cold, ss_hot) |
| `second_reset` | `second_balanced`, reset switches 0.5/0.35 | 2.18, 4.17, 2.52, 1.66 | 171.0, 164.4, 181.2, 219.3 | 6.60 | 5.01 | yes |
| `second_reset_min` | `second_balanced`, reset switches 0.42/0.35 | 2.17, 4.14, 2.51, 1.65 | 169.7, 163.2, 179.6, 217.3 | 6.56 | 5.04 | yes |
| `late_reset` | `late_start`, reset switches 0.84/0.5 | 2.31, 3.76, 2.68, 1.73 | 172.8, 163.9, 183.8, 225.8 | 5.11 | 29.72 | yes |

The decision is at 1 mV and 1.08 V, and "none" is no decision within the 5 ns evaluation or a losing output that crossed VDD/2. The offset sigma is the largest of the four 40-sample runs (tt at 1.2 V and 1.0 V, ss_cold and ff_hot at 1.0 V), and no sample of any candidate was unresolved. At the 2 fF floor, `second_reset_min` decides in 2.03, 3.58, 2.39 and 1.57 ns, draws 152.2, 142.5, 163.5 and 201.7 fJ, and decides 20 mV at ss_cold and 1.0 V in 5.56 ns.

### Reset

The reset switches of the first attempt (0.42/0.5 um) leave `dip` and `din` short of VDD after the 5 ns reset that follows a full discharge, at ss_hot at 1.0 V and, with the 16 um pair, at ss_cold too. The release devices then do not pull the winning latch node back down, and the winning output stays high into the next evaluation. `second_balanced` leaves 1.04 V on it at ss_cold and 1.01 V at ss_hot. The decision bench did not show this, because its timed evaluation follows one of the other sign, which overturns the latch. A review of `keeper` found it first (doc/design_review.rst, item Bias 5), and with 0.84/0.5 reset switches `late_start` decides at ss_hot in 2.68 ns (`late_reset`). A screen outside the report, whose script was not committed, gave 2.91 ns for `second_leakage` and 2.80 ns for `second_keeper` with the same switches, so the incomplete reset was what failed them there. Switches of 0.42/0.35 um bring the outputs of `second_balanced` down to 17 mV or less at every corner and cost 3.3 fJ at ff_hot. `test_reset_level_against_a_clocked_run` compares the study's reset figure with two clocked cycles of one sign in a separate deck.

### Best figure of each row

| row | limit | best figure, drawn wiring | candidate | best figure, 2 fF | candidate |
|---|---|---|---|---|---|
| `decision_time`, ss_cold | 3 ns | 3.76 ns | `late_reset` (`late_start` takes 3.60 ns but fails at ss_hot) | 3.46 ns | `late_reset_2ff` |
| `energy`, worst corner | 150 fJ | 193.3 fJ at ff_hot | `short_pair` | 177.8 fJ | `short_pair_2ff` |
| `yield` stand-in, ss_cold, 1.0 V | 5 ns | 4.82 ns | `late_start` (5.11 ns for `late_reset`) | 4.43 ns | `late_start_2ff` |
| `offset_sigma`, worst of 4 runs | 5 mV | 3.74 mV | `second_offset` | 3.71 mV | `second_offset_2ff` |
| `offset_mean`, tt, 1.2 V | 5 mV | 0.00 mV | `second_limited` | 0.01 mV | `second_limited_2ff` |

No candidate holds every row at the drawn wiring or at 2 fF. Ranked by the largest relative miss over the rows (table "Largest relative miss" of `runs/sizing_second_tables.md`), `second_reset_min` comes first at the drawn wiring with 1.449 (energy), ahead of `second_reset` with 1.462. Every other candidate misses by more than 2, most of them on the reset figure. `second_reset_min` was therefore the attempt's choice, and the drawn point builds on it. With the first-stage tail at 0.42/0.35 um it decides in 3.12 ns at tt, 3.72 ns at ss_hot and 2.46 ns at ff_hot and not at all at ss_cold, so the planted tail fault stays visible.

### What stops each missed row

Decision at ss_cold. The pair sits in subthreshold at ss_cold with its gates at VDD/2 (0.13 to 0.28 uA a um, `runs/sizing_devices.md`), so its 16 um a side carries a few uA while `dip` or `din` must fall by some 0.4 V before a release device lets go. The first stage of `second_reset_min` draws 63.7 fJ at ss_cold and 51.2 fJ at 2 fF, 1.44 fJ for each fF removed, which is C V^2 at 1.2 V, so each of `dip` and `din` carries about 22 fF, of which 6.35 fF is wiring. With about 3 uA that is some 3 ns to fall 0.4 V, which with the latch and the two output inverters gives the 4.14 ns measured. Each fF of drain wiring costs 0.13 ns there (4.14 ns at 6.35 fF, 3.58 ns at 2 fF), so shorter routing alone does not reach 3 ns. A wider pair adds drain junction in proportion to its current. A later second-stage tail (`late_start`, `late_reset`) gains 0.4 ns but lets the latch decide on its own mismatch, and its offset sigma rises to 30 mV at ss_cold and 1.0 V.

Energy. At ff_hot `second_reset_min` draws 36.0 fJ in the clock buffer, 87.5 in the first stage, 70.7 in the second stage and 23.1 in the output buffers, against 21.6, 63.7, 63.5 and 14.4 at ss_cold. The first stage's 63.7 fJ is the full discharge of `dip` and `din`, set by the pair's area, which the offset rows need (the pair gives 3.23 mV of the 5.25 mV budget). Its 23.8 fJ more at ff_hot was not split further. The likely part is the pair's channel and the tail node, which hold charge in proportion to the pair's overdrive and refill through the pair in reset. The second stage draws about the same at every corner, because the pMOS tail conducts into latch nodes that the release devices hold low until `dip` and `din` fall, and that time shrinks with the corner as the current grows. The clock buffer's 14.4 fJ more at ff_hot holds about 6 fJ of leakage from the 1.5/0.35 driver pMOS (`runs/sizing_leakage.md`). Longer pMOS (`second_leakage`) saved no energy, because their gates load the clock buffer (42.7 fJ in it at ff_hot), and they slowed ss_cold to 4.41 ns. The 5 fF loads take 7.2 fJ of the output buffers' 23.1 fJ. A current limit could not help, because the bias branch's current follows the corner as the load's does. The limit of the second-stage tail lies between 61 and 98 uA at every corner, far above the latch's own current, and the branch adds 10 to 16 fJ of static energy. Keepers in the output stage added 3.4 fJ there.

Yield stand-in. At 1.0 V the pair's gates sit at 0.5 V, deeper in subthreshold, and the first stage of every candidate with an offset that meets the row takes more than 5 ns at ss_cold, 6.56 ns for the default. Only the late tail (`late_start`, 4.82 ns) decides within 5 ns, and it misses the offset rows.

Offset. `second_reset_min` reads 5.04 mV at ff_hot and 1.0 V over 40 samples, 0.04 mV over the limit, against 4.88 mV for `second_balanced` with its longer reset switches. The switches sit off in evaluation and leak most at ff_hot, so their mismatch is the likely cause, though their budget share at tt and 1.2 V is only 0.13 mV. `second_offset` meets the row with 1.3 mV to spare, at 4.67 ns at ss_cold and 219 fJ.

### What a third attempt would change

- Shorter drain routing on `dip` and `din`, towards the 2 fF floor, with the comparator's layout: 0.56 ns at ss_cold and 15.6 fJ at ff_hot for `second_reset_min`.
- A first stage that gives the pair more gate drive at ss_cold without more area, for example a tail node kicked below `vss` by a capacitor from the clock, or the pMOS pair of `pmos_fast`, which decided in 3.15 ns at ss_cold in the first attempt. Both change the architecture and go to a design review.
- A second-stage tail that waits for `dip` or `din` to fall rather than for a fixed clock delay, to end the crowbar without giving up the first stage's differential.
- The dynamic-bias first stage of the architecture, still not simulated.

### Review

The three new topologies were read by one fresh reviewer (doc/design_review.rst, section "Review of the bias branch and the clocked sense stage"). None was adopted.

## Drawn point

The layout draws the point `drawn` of `phetile/studies/sizing.py`: `second_reset_min` with the reset switches (`RP`, `RN`) and the device that pulls `clkd` low (`CK2N`) widened from 0.42/0.35 to 0.84/0.35 um. It was not judged by this study's report. On the extracted netlist of the first whole layout, the narrower devices left the last decision's output high after the 5 ns reset at ss_hot, so the decision at 1.08 V failed with the losing output above VDD/2 and every yield sample at 1.0 V failed. The wider reset switches alone fixed the decision at 1.08 V, and the wider `CK2N` then fixed the yield at ss_hot. Those figures came from `signoff sim` runs on scratch copies of the layout, which were not committed. The drawn point's own figures, on its schematic and on its extraction, are in `runs/comparator_layout.md`.

## First attempt

The rest of this report is the first attempt. Its figures are from `runs/sizing_tables.md`, whose 20 mV column now comes from the 20 ns evaluation.

### Chosen point

`chosen` keeps the architecture's topology (`release`) and the drawn input pair, four 1.5/0.6 um units of two fingers a side. From the start point of Phetile architecture, section "Sizing start point", it takes pMOS of 0.5 um where they sit off (reset switches, first clock inverter, output pMOS), a smaller clock driver and first-stage tail, and narrower latch nMOS and release devices. Its sizes were the defaults of `Sizes` until the second attempt. All figures below are on the schematic with the wiring above, from `runs/sizing_tables.md`.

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
| `yield` stand-in, 20 mV, 1.0 V | 5 ns | 11.76 ns (ss_cold), 3.04 ns (ss_hot) | missed at ss_cold |
| `noise_sigma` | 1 mV | not studied | |
| `area` | 1500 um2 | not drawn | |

The offset budget of `chosen` is 5.17 mV, over the design target of 4.2 mV for a true sigma, and its 40-sample sigma of 4.74 mV at ff_hot leaves no room for the 1.18 factor that 40 samples allow. The pair gives 3.99 mV of the budget, the latch pMOS 2.65 mV and the release pair 1.95 mV. At ff_hot the energy splits into 35 fJ in the clock buffer, 57 fJ in the first stage, 106 fJ in the second stage and 32 fJ in the output buffers, so the second stage's crowbar is where the next attempt must start.

### Closest point on the decision and yield rows

`pmos_fast` is the `pmos_first` topology (`doc/comparator.rst`) with a pMOS pair of four 4/0.35 um units of two fingers a side and a pMOS tail of 8/0.35 um in four fingers. Its other sizes are in `runs/sizing_tables.md`.

| row | limit | figure | margin |
|---|---|---|---|
| `decision_time` | 3 ns | 1.90 (tt), 3.15 (ss_cold), 2.38 (ss_hot), 1.56 (ff_hot) ns | missed at ss_cold by 0.15 ns |
| `offset_sigma`, 1.0 V | 5 mV | 5.43 (tt), 5.41 (ss_cold), 7.48 (ff_hot) mV | missed by up to 2.48 mV |
| `offset_sigma_nominal`, tt, 1.2 V | 5 mV | 5.33 mV | missed by 0.33 mV |
| `offset_mean`, tt, 1.2 V | 5 mV | 0.28 mV | 4.72 mV |
| `energy` | 150 fJ | 181.6 (tt), 139.0 (ss_cold), 208.4 (ss_hot), 290.9 (ff_hot) fJ | missed by up to 141 fJ |
| `yield` stand-in, 20 mV, 1.0 V | 5 ns | 3.74 (ss_cold), 2.15 (ss_hot) ns | 1.26 ns |

It is the only candidate of the first attempt that decides 20 mV within 5 ns at ss_cold and 1.0 V, which is where the yield row is held, and the only one that comes within 5 % of the decision limit at ss_cold. Its energy is in the first stage (145 fJ at ff_hot) and its offset in the pMOS pair, whose coefficient is twice the nMOS one, so the dynamic-bias first stage and a larger pair are the next attempts on this topology. The compiler draws no pMOS array yet, and the topology departs from Phetile architecture, section "Double-tail comparator", so it is not the cell's default.

### Why the rows pull apart

The input pair sits at a gate voltage of VDD/2 with its source at ground, which at ss_cold and 1.08 V is below the threshold of `nfet_01v8_lvt`. Its drain current is 0.13 to 0.28 uA a um of width there, against 0.9 to 1.4 uA a um at tt (`runs/sizing_devices.md`). With 6.35 fF of wiring, the drain junctions and the second stage's gate on `dip`, a pair of 6 um a side takes several ns to move `dip` far enough to release the latch. A wider pair gains current in proportion but adds junction and gate charge on `dip`, and the widest pair of the searches (`fast`, 12 um a side) still took 4.29 ns. A pMOS pair (`pmos_pair`) has 0.45 to 0.66 uA a um at ss_cold for L = 0.35 um, but its coefficient is twice the nMOS one, so it needs four times the area for the same offset, and it reached 4.40 ns and 223 fJ with a budgeted offset of 6.8 mV.

At ff_hot and 1.2 V the energy is set by three things. The first stage discharges `dip` and `din` fully each cycle, and at the end of that the pair is in triode, so its channel charge (which grows with the area that offset asks for) is drawn too. The second stage's pMOS tail conducts into latch nodes that the release devices hold low until `dip` and `din` fall. And the `pfet_01v8_lvt` devices leak 0.67 uA a um when off at L = 0.35 um, against 0.15 at 0.5 um and 0.05 at 0.7 um (`runs/sizing_leakage.md`), which at 1.2 V is 8 fJ a um of width each 10 ns period. The second-stage tail is also the offset lever. Narrowing it below the latch pMOS cut the crowbar, but it raised the latch pMOS sensitivity from 0.125 to 0.58 and the budget from 4.9 mV to 12.3 mV (`start` against `balanced`).

### Candidates

| candidate | topology | decision, worst of tt, ss_hot, ff_hot (ns) | decision, ss_cold (ns) | 20 mV at 1.0 V, ss_cold (ns) | energy, ff_hot (fJ) | offset budget (mV) | offset sigma, worst of 40 samples (mV) | unresolved samples at ss_cold, 1.0 V |
|---|---|---|---|---|---|---|---|---|
| `start` | release | 2.88 | none | 13.53 | 269.8 | 4.89 | 4.54 | 12 |
| `lean` | release | 4.12 | none | 13.48 | 163.3 | 5.42 | 4.88 | 21 |
| `fast` | release | 2.95 | 4.29 | 6.21 | 226.8 | 10.91 | 10.25 | 0 |
| `frugal` | release | 3.87 | none | 14.00 | 165.8 | 8.49 | 7.72 | 22 |
| `balanced` | release | 2.79 | none | 8.95 | 195.1 | 12.25 | 13.88 | 0 |
| `late_tail` | release_late | 3.28 | none | 9.52 | 181.1 | 6.25 | 5.64 | 0 |
| `pmos_trigger` | pmos_release | 3.67 | none | none | 183.4 | 3.87 | 3.62 | 40 |
| `pmos_pair` | pmos_first | 2.60 | 4.40 | 5.65 | 223.1 | 6.82 | 7.97 | 0 |
| `pmos_fast` | pmos_first | 2.38 | 3.15 | 3.74 | 290.9 | 5.95 | 7.48 | 0 |
| `chosen` | release | 2.86 | none | 11.76 | 228.7 | 5.17 | 4.74 | 0 |
| `balanced_2ff` | release | 2.54 | 4.55 | 7.16 | 179.3 | 10.19 | 9.29 | 0 |

"none" is no decision within the 5 ns evaluation, or in the 20 mV column within the 20 ns one. The offset sigma is the largest of the four Monte Carlo runs (tt at 1.2 V and 1.0 V, ss_cold and ff_hot at 1.0 V), over the resolved samples. A sample is unresolved when its search stays undecided for 20 ns with more than 1 mV of bracket left, which at ss_cold and 1.0 V means a comparator too slow to decide near its trip point. `pmos_trigger` resolved none there.

Best figure of each row over every candidate: decision at ss_cold 3.15 ns and 20 mV at 1.0 V in 3.74 ns (`pmos_fast`), energy at ff_hot 163.3 fJ (`lean`), offset sigma 3.62 mV (`pmos_trigger`, which does not decide at ss_cold). No two of these come from one candidate.

`balanced_2ff` is `balanced` with 2 fF on `dip` and `din`, as if the pair's drain routing were short. The 4.35 fF less made ss_cold decide (4.55 ns) and saved 16 fJ at ff_hot. That is the gain on offer from shorter drain routing in the compiler.

The three topology changes were each judged by a search and a named candidate. `release_late` drives the second-stage tail from a later clock phase, `pmos_release` feeds the latch through pMOS triggers gated by `dip` and `din`, and `pmos_first` is the complementary comparator with a pMOS pair. Only the pMOS pair moved the ss_cold decision near 3 ns. `pmos_fast`, with 16 um of pMOS a side and an 8 um tail, decides in 3.15 ns there, but its pair's channel charge puts 145 fJ in the first stage at ff_hot, and its offset budget is 5.95 mV at four times the nMOS pair's area. The pMOS triggers gave the lowest offset budget (3.9 mV) but never decided at ss_cold within 5 ns. The dynamic-bias first stage that the architecture names as a lever was not tried, and it stays on the pending list.

### Searches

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

### Tail fault

With the first-stage tail at 0.42/0.35 um, `chosen` decides in 3.52 ns at tt, 3.95 ns at ss_hot and 2.55 ns at ff_hot, against 2.66, 2.86 and 1.89 ns without it, so the fault pushes tt and ss_hot past 3 ns on the schematic and is not a miss there. ss_cold already fails without the fault. For `pmos_fast`, whose tail is a pMOS, the same narrowing gives 4.09 ns at tt, 2.86 ns at ff_hot and no decision at ss_cold or ss_hot.

### Offset budget against Monte Carlo

The budget reads 9 to 18 % above the 40-sample sigma at tt and 1.2 V for every candidate. Sampling error at 40 samples does not explain a bias of one sign over eleven candidates, and its cause was not found, so the budget is taken as the conservative figure. With mismatch on the pair alone, the pair's budget and a 40-sample Monte Carlo agree within the sampling error (`test_sensitivity_budget_against_a_direct_montecarlo` in `tests/test_sizing.py`). The architecture estimated 3.7 mV for the latch pMOS pair at a sensitivity of 0.2. The start point measures a sensitivity of 0.125 and a share of 2.3 mV.

### Against the architecture's start table

Phetile architecture, section "Sizing start point", gives 2.54 ns at ss, -40 C and 1.08 V for a 6/0.6 pair with no junctions and no wiring. The start point here (`start`), with junctions and 6.35 fF on `dip` and `din`, gave no decision within 5 ns there. The chosen point without wiring took 3.75 ns at ss_cold, while it was the default, in `signoff run signoff/double_tail_comparator.toml` (item `decision_time/schematic`). The architecture does not state its other sizes, so the difference is recorded and not explained.

## Not done

The noise row, the yield bench with its 40 samples, and the offset bench are not built, so their rows were judged only through the stand-ins above. The dynamic-bias first stage was not simulated. The pMOS devices' junctions take the nMOS unit's geometry, because the pMOS unit is not drawn yet. Wiring other than on `dip`, `din`, `latp` and `latn` (the tail node and the clock nets) is left out, so every figure here is optimistic against the extracted layout.

The 6.35 fF on `dip` and `din` is the extraction of the drawn 1.5/0.6 pair. The default's 4/0.35 pair is not drawn yet, and its own extracted wiring comes with the comparator's layout. The second attempt ran no search. Its candidates were chosen from the first attempt's tables and the energy split.
