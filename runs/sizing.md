# Comparator sizing study

No candidate of the three sizing attempts holds every row of the specification on the schematic. The third attempt, the last, chose `third_direct_mid`, its point whose largest relative miss over the binding rows is the smallest (1.311, the energy at ff_hot), and it is the default of `Sizes` and the comparator's schematic: the first-stage tail and reset switches on `clk`, one clock inverter, sense nMOS sources on the opposite latch node and release devices of 0.84/0.35 um, with the drawn pair of four 4/0.35 um units of two fingers a side. At the compact wiring model it decides 1 mV in 1.85 to 2.71 ns at tt, ss_hot and ff_hot and in 3.91 ns at ss_cold, draws 156.0 to 196.6 fJ, decides 20 mV at ss_cold and 1.0 V in 6.10 ns, and reads 4.37 to 5.60 mV of offset sigma over 40 samples at the eight corners and supplies. The layout still draws `drawn`, the second attempt's point (section "Drawn point"), and sign-off measures that layout. The pending rows give the figures of both and say "third of three attempts". The second and first attempts are kept below with their tables.

## Method

Every candidate is the netlist of `phetile.studies.topologies.schematic` with its sizes and topology, plus wiring capacitors to `vss` of 6.35 fF on `dip` and `din` (the extracted wiring of the drawn input pair of 1.5/0.6 units, `runs/input_pair.md`) and 2 fF on `latp` and `latn`. Every candidate of the second attempt is judged once more as its `_2ff` twin, with 2 fF on `dip` and `din`, the floor that shorter drain routing could reach. Every device carries the junctions of the drawn unit. The models and corners are those of the locked table, selected as signoff selects them. Decision time and energy come from `benches/decision.sp` and `benches/energy.sp`, the decks that signoff runs, and the study splits the energy deck's supply into the clock buffer, the first stage, the second stage, the output buffers and the bias branch. The 20 mV figure is the decision bench at 20 mV and 1.0 V on nominal devices with its evaluation stretched to 20 ns, which stands in for the yield bench until it is built, so a slow candidate still has a figure. The tail fault is the first-stage tail switch narrowed to 0.42/0.35 um. The reset figure is the higher output 50 ps before the next clock edge, after a 20 mV decision of either sign over a 20 ns evaluation and the 5 ns reset of the 100 MHz clock, at 1.0 V. The port table has both outputs low in reset, and the ranking holds that figure against VDD/2.

Offset is judged twice. The budget takes each group's sensitivity, the input offset moved by a 10 mV shift of the kit's own threshold term (`delvto`, which is where the kit draws its mismatch), times sqrt(2) and the kit's coefficient over the root of the group's area a side (5.456 mV um for `nfet_01v8_lvt`, 10.89 mV um for `pfet_01v8_lvt`, read from the kit). The Monte Carlo draws the kit's mismatch on every device with seeds 1 to 40, and each sample's offset is found by a bisection from plus and minus 200 mV in 14 steps of one 20 ns evaluation each, in one ngspice run. A step that is undecided after 20 ns ends that sample's search. A sample whose search ended so with its bracket wider than 1 mV is unresolved, counted and left out of the mean and sigma, because a comparator that never decides would read zero. The study's search is its own and is not the offset bench that Phetile architecture, section "Benches", describes, which is not built.

The tables of the first attempt are in `runs/sizing_tables.md`, written by `python3 -m phetile.studies.sizing report --candidates first --workers 3 --out runs/sizing_tables.md`, and those of the second in `runs/sizing_second_tables.md`, written by `python3 -m phetile.studies.sizing report --candidates second --workers 5 --out runs/sizing_second_tables.md`. The two ran together on the 8 cores and took 29 and 41 minutes. `make sizing` runs both with one worker a core. Both sets of tables were written before the energy deck counted the charge of the `clk` pin, so their energy figures are those of the `vdd` source alone; the deck now adds the pin (5.7 to 7.4 fJ on the extracted layout) and `make sizing` adds a `pin` column. The searches that found the first attempt's candidates are in `runs/sizing_search_*.md`, each headed by its command, the device figures below are in `runs/sizing_devices.md` (`python3 -m phetile.studies.sizing devices`), the leakage table in `runs/sizing_leakage.md` (`python3 -m phetile.studies.leakage`) and the bias branch's table in `runs/sizing_bias.md` (`python3 -m phetile.studies.bias`).

## Third attempt

The third attempt is the last recorded attempt at the comparator's circuit. It judges every candidate at the compact wiring model of Phetile architecture, section "What the second attempt and the first layout left" (`COMPACT_WIRING`: 3 fF on `dip` and `din`, 2 fF on each latch node, 1.5 fF on `senp`, `senn`, `outp` and `outn`, 5 fF on `tail`, 4 fF on `clkd` and 2 fF on `clkb`, all to `vss`), which is what the next layout must reach. The nets `tailp` and `tailn` of the split first stages carry no wiring. The report holds the offset at every corner and both supplies over 40 samples, beside the budget at tt and 1.2 V and at ss_hot and 1.0 V, the worst corner of the 500-sample run, and adds the noise bench at tt and 1.2 V, where a tail switch driven by `clk` takes a current source across its channel (doc/benches.rst, section Noise), and the level of both drains at the end of evaluation. The tables are `runs/sizing_third_tables.md` (`python3 -m phetile.studies.sizing report --candidates third --every-corner --workers 8 --out runs/sizing_third_tables.md`), `runs/sizing_third_review_tables.md` for the two candidates that the review added (`--candidates third_review`) and `runs/sizing_third_chosen_tables.md` for the chosen point at the compact wiring and at the wiring of the first layout's extraction, with the noise bench at every corner and 1.0 V (`--candidates third_direct_mid,third_direct_mid_layout --every-corner --noise-corners`). The three took 20.4, 4.3 and 5.1 min of wall time, one after the other on 8 workers.

### Candidates

| candidate | change | decision tt, ss_cold, ss_hot, ff_hot (ns) | energy tt, ss_cold, ss_hot, ff_hot (fJ) | 20 mV, ss_cold, ss_hot, 1.0 V (ns) | offset sigma, worst of 8 (mV) | noise, tt, 1.2 V (mV) |
|---|---|---|---|---|---|---|
| `third_drawn` | the drawn point (`release`) at the compact wiring | 2.39, 4.20, 2.85, 1.86 | 187.7, 176.3, 200.1, 241.4 | 6.50, 2.93 | 6.57 | 0.614 |
| `third_crossed` | crossed sense sources (`crossed`) | 2.74, 4.44, 3.44, 2.32 | 188.2, 177.1, 200.2, 238.6 | 6.70, 3.24 | 6.60 | 0.606 |
| `third_direct` | `T1`, `RP`, `RN` on `clk`, one clock inverter (`direct`) | 2.23, 3.86, 2.74, 1.86 | 153.1, 146.6, 162.3, 193.4 | 5.98, 2.42 | 6.84 | 0.427 |
| `third_direct_tuned` | slower first clock inverter, release 0.42/0.35, latch tail 2/0.35, sense nMOS 0.84/0.35 | 2.16, 3.31, 2.70, 1.83 | 152.2, 144.1, 162.1, 196.1 | 4.75, 2.28 | 10.92 | 0.475 |
| `third_direct_release` | `third_direct_tuned`, release 1.2/0.35 | 2.36, 4.51, 2.82, 1.92 | 172.9, 173.7, 181.5, 213.5 | 7.31, 2.44 | 4.59 | 0.347 |
| `third_direct_latch` | `third_direct_release`, latch pMOS 2/0.35 x2, latch nMOS 0.84/0.35 | 2.20, 4.34, 2.52, 1.73 | 179.5, 180.7, 187.9, 222.3 | 7.11, 2.32 | 4.70 | 0.354 |
| `third_feedback` | `third_direct`, control pMOS and side switches on the drains (`feedback`) | 2.53, 4.77, 3.03, 2.19 | 177.7, 146.0, 190.1, 242.8 | 7.33, 2.74 | 7.74 | 0.937 |
| `third_stopped` | `third_direct_release`, side switches on the sense outputs (`stopped`) | 2.82, none, 3.39, 2.30 | 190.8, 184.6, 202.2, 233.4 | 8.02, 3.12 | 4.53 | none |
| `third_stopped_latch` | `third_direct_latch` in `stopped` | 2.60, 4.88, 3.00, 2.08 | 197.0, 192.3, 207.8, 241.9 | 7.79, 2.91 | 4.64 | none |
| `third_direct_mid` | `third_direct_tuned`, release 0.84/0.35, reset 0.42/0.35 (review) | 2.22, 3.91, 2.71, 1.85 | 157.9, 156.0, 166.2, 196.6 | 6.10, 2.30 | 5.60 | 0.411 |
| `third_direct_mid_latch` | `third_direct_mid`, latch pMOS 2/0.35 x2 (review) | 2.13, 3.75, 2.62, 1.82 | 161.5, 159.9, 169.7, 202.9 | 5.82, 2.24 | 5.89 | 0.422 |

The decision is at 1 mV and 1.08 V, and "none" is no decision within the 5 ns evaluation. A noise of "none" is a spread at the read instant past the latch's linear range (311 mV for `third_stopped`). In `third_stopped`, with only the tails' noise on, the channel source of `T1` alone moves nothing and the side switches alone give 0.20 mV, but the two together give 6.13 mV, which no path through the circuit explains, so the bench's figure for the side-switch topologies is not trusted (`noise:side_switch_interaction` in `signoff/pending`). With the tails left out, the first pass of this report read 0.345 mV for `third_stopped`, 0.340 mV for `third_stopped_latch` and 0.443 mV for `third_feedback`. Both topologies are dropped on other rows. Every candidate's outputs are below 1 mV at the end of reset after a decision of either sign at every corner, and no offset sample of any candidate was unresolved.

### Where the drains stop

Before any stopping lever was sized, the drains were read at the end of evaluation after a 1 mV decision at 1.08 V (table "Drains at the end of evaluation"). In every topology that lets both drains fall, both are at 3 mV or less at tt, ss_hot and ff_hot, and at ss_cold both are still falling (0.50 to 0.60 V) when the clock falls. `stopped` leaves the losing drain at 97 mV at tt, 45 mV at ss_hot and 41 mV at ff_hot: at ff_hot both drains pass 0.10 V 1.25 ns after the edge, while `senp` starts to fall only at 1.45 ns (doc/design_review.rst, item Third 3), so the cut comes after the charge has gone. `feedback` returns the losing drain to 0.89 V at tt and ss_hot and 1.07 V at ff_hot, but at ss_cold both drains stall together at 0.67 V. No candidate triggers the second stage from a partial swing: the release devices are released by the winning drain, which falls to `vss` wherever a decision is made, so the 1 uA and 0.1 uA bounds of a partial-swing trigger do not arise, and no candidate with pMOS triggers was built.

### Best figure of each row

| row | limit | target | best figure | candidate | chosen point |
|---|---|---|---|---|---|
| `decision_time`, worst corner (ss_cold) | 3 ns | 2.7 ns | 3.31 ns | `third_direct_tuned` | 3.91 ns |
| `energy`, worst corner (ff_hot) | 150 fJ | 135 fJ | 193.4 fJ | `third_direct` | 196.6 fJ |
| `yield` stand-in, 20 mV, ss_cold, 1.0 V | 5 ns | | 4.75 ns | `third_direct_tuned` | 6.10 ns |
| `offset_sigma`, worst of 8 runs | 5 mV | 4.2 mV (ss_hot, 1.0 V) | 4.53 mV (ss_hot, 1.2 V) | `third_stopped` (4.59 mV for `third_direct_release`) | 5.60 mV (ss_hot, 1.0 V) |
| `offset_mean`, tt, 1.2 V | 5 mV | | 0.04 mV | `third_drawn` | 0.73 mV |
| outputs at the end of reset, 1.0 V | 0.5 V | | 0.001 V | every candidate | 0.001 V |
| `noise_sigma`, tt, 1.2 V | 1 mV | 0.8 mV | 0.347 mV | `third_direct_release` | 0.411 mV |

### Chosen point

`third_direct_mid` has the smallest largest relative miss of the attempt, 1.311 (energy at ff_hot), against 1.368 for `third_direct` and 1.352 for `third_direct_mid_latch` (table "Largest relative miss"). Its repair `third_direct_reset` is the default of `Sizes` and the comparator's schematic. `third_direct_mid` is topology `direct`, the drawn pair of four 4/0.35 um units of two fingers a side, first-stage tail 2/0.35, reset switches 0.42/0.35 on `clk`, one clock inverter of 0.42/0.35 and 0.42/0.5, latch tail 2/0.35, latch pMOS 1.5/0.35, latch nMOS 0.42/0.35, release devices 0.84/0.35, sense nMOS 0.84/0.35 with crossed sources, sense pMOS 0.42/0.5 and output inverters 0.42/0.35 and 0.84/0.5. `third_direct_reset` takes reset switches of 0.6/0.35, latch nMOS of 0.55/0.35 and sense pMOS of 0.42/0.35, because after a full-scale input the 0.42/0.35 reset switches did not recharge `dip` or `din` through the pair before the next edge at ss and 1.0 to 1.08 V (the `recovery` rows of the comparator's sign-off, `doc/benches.rst`). The layout draws it, and its rows on the schematic and on the extraction are in `runs/comparator_layout.md`.

At the compact wiring `third_direct_mid` decides 1 mV in 2.22, 3.91, 2.71 and 1.85 ns at tt, ss_cold, ss_hot and ff_hot, draws 157.9, 156.0, 166.2 and 196.6 fJ with the `clk` pin, decides 20 mV at 1.0 V in 6.10 ns at ss_cold and 2.30 ns at ss_hot, and leaves 1 mV or less on either output after the reset that follows a decision of either sign. Its offset sigma over 40 samples is 4.59, 4.37, 5.20 and 4.68 mV at tt, ss_cold, ss_hot and ff_hot at 1.2 V and 4.76, 4.70, 5.60 and 4.90 mV at 1.0 V, against budgets of 4.35 mV at tt and 1.2 V and 5.44 mV at ss_hot and 1.0 V, and its mean at tt and 1.2 V is 0.73 mV. The noise bench reads 0.411 mV at tt and 1.2 V, and 0.469, 0.619 and 0.509 mV at tt, ss_hot and ff_hot at 1.0 V. At ss_cold and 1.0 V it gives no figure, because the latch nMOS at its balance level conducts too little there and its gate source comes out over the 10 mV bound (22 mV, gm 0.97 uS). With the first-stage tail at 0.42/0.35 um it decides in 3.08, 3.80 and 2.55 ns at tt, ss_hot and ff_hot and not at all at ss_cold, so the planted tail fault stays visible.

At the wiring of the first layout's extraction (`LAYOUT_WIRING`, `third_direct_mid_layout`), the same point decides in 3.13 ns at tt, not within 5 ns at ss_cold, in 3.82 ns at ss_hot and 2.55 ns at ff_hot, draws 214.0 to 253.1 fJ, decides 20 mV in 8.97 ns at ss_cold, leaves 0.507 V on an output after reset at ss_hot, and reads up to 6.13 mV of offset sigma (ss_hot, 1.0 V). Its noise is 0.312 mV at tt and 1.2 V. The layout of this point must therefore reach the compact model.

### What stops each missed row

Energy. At ff_hot `third_direct_mid` draws 196.6 fJ: 12.7 fJ in the clock inverter, 81.8 in the first stage, 63.0 in the second, 25.4 in the output inverters and 13.7 from the `clk` pin. Both drains have fallen below 0.1 V before the latch nodes part, at every corner but ss_cold (drain table, and doc/design_review.rst, item Third 3), so every cycle the first stage moves its whole charge, 81.8 fJ / 1.2 V = 68 fC. Of that, the two drains' own recharge at the capacitance that the noise bench's 1 fC probe reads on this netlist (12.7 fF each at ff_hot and at tt) is 2 x 12.7 fF x 1.2 V = 30.5 fC, or 36.6 fJ. The rest is the charge of the tail node and of the pair's channels, refilled through the pair in reset, the larger junction capacitance of the drains below VDD, and the leakage of `RP` and `RN` into the empty drains (1.27 uA at ff_hot, item Third 3). The drains' capacitance is mostly the pair's own junctions and gate overlap, and the pair's area is set by the offset rows (3.23 mV of the 4.35 mV budget at tt and 1.2 V). The first stage, the output inverters at their least in any candidate (24.6 fJ, of which 7.2 fJ is the 5 fF loads), the clock inverter and the pin (26.4 fJ) take 132.8 fJ, which leaves 17 fJ for the second stage. The second stage's least in any candidate is 54.4 fJ at ff_hot (`third_direct`), because `T2` conducts into the latch nodes while the release devices hold them, until the drains have fallen by the trigger swing. The floor at the pair area that the offset needs is therefore about 133 + 54 = 187 fJ, against 150 fJ, and every lever that stops a drain part way acts after the drains have emptied.

Decision time and yield. At ss_cold and 1.08 V the reset switches on `clk` kick the drains to 1.165 V, and they then fall at 0.147 V/ns (waveforms of the chosen netlist, 1 mV, read every 0.2 ns). With 12.7 fF a side, the pair carries 12.7 fF x 0.147 V/ns = 1.9 uA a side, 0.23 uA a um of its 8 um, the subthreshold current that the architecture gives for ss_cold. The latch leaves reset once the drains have fallen about 0.32 V from the kick, which takes 12.7 fF x 0.32 V / 1.9 uA = 2.2 ns, and the latch and outputs then take about 1.5 ns, for the 3.91 ns measured. A 3 ns decision needs the first stage's part near 1.3 ns, 1.7 times the current at the same capacitance. In subthreshold the current and the drain junctions both grow with the pair's width, so a wider pair gains only on the fixed part of the drain capacitance (the release devices, the reset switches and the 3 fF of wiring) and adds energy at ff_hot. A smaller trigger swing, with narrower release devices, gives back the offset: `third_direct_tuned` decides in 3.31 ns at ss_cold and 4.75 ns at 20 mV and 1.0 V, the only candidate within 5 ns there, but reads 10.92 mV at ss_hot and 1.0 V. The 20 mV decision at 1.0 V meets the same floor at 0.5 V of gate voltage (6.10 ns for the chosen point).

Offset. The chosen point reads 5.60 mV at ss_hot and 1.0 V over 40 samples, against a budget of 5.44 mV, and 4.37 to 5.20 mV at every other corner and supply. The pair's term is set by its area, which energy and speed bound from the other side, and the latch pMOS and release terms shrink only as the trigger swing grows, which costs time at ss_cold (`third_direct_release`: 4.59 mV at worst and 4.51 ns at ss_cold). A larger latch pMOS (`third_direct_mid_latch`) raised the latch's sensitivity with its area and read 5.89 mV.

### Tried and dropped

- `third_crossed`, the crossed sense stage alone, which holds both outputs low for any two equal latch nodes (`test_crossed_sense_holds_both_outputs_low_for_equal_latch_nodes`). It changed the rest by little (4.44 ns at ss_cold against 4.20 ns, 238.6 fJ against 241.4 fJ at ff_hot), and it is kept in every later candidate. At the compact wiring no offset sample of `third_drawn` failed either, so the study's Monte Carlo does not show the failures that the plain sense inverters gave on the extracted layout and in the 500-sample run.
- `third_direct_tuned`, release devices 0.42/0.35: the fastest at ss_cold (3.31 ns) and the only candidate that decides 20 mV at ss_cold and 1.0 V within 5 ns (4.75 ns), but its latch is released before the first stage has built any gain, and its offset reads 10.92 mV at ss_hot and 1.0 V (budget 11.37 mV).
- `third_direct_release` and `third_direct_latch`, release devices 1.2/0.35 with and without a larger latch: they meet the offset rows (4.59 and 4.70 mV at worst), but take 4.51 and 4.34 ns at ss_cold and draw 213.5 and 222.3 fJ at ff_hot.
- `third_feedback`, the published feedback between the drains with switches on each side of the pair: the drains stall together near 0.67 V at ss_cold, so it decides in 4.77 ns there and draws 242.8 fJ at ff_hot (106.6 fJ in the first stage), and its offset reads 7.74 mV at ss_cold and 1.0 V.
- `third_stopped` and `third_stopped_latch`, the latch's decision cutting the losing side: nothing is stopped at the fast corners (section "Where the drains stop"), the switches' gates load the sense outputs, so `third_stopped` gives no decision within 5 ns at ss_cold and 8.02 ns at 20 mV, and both draw 233 to 242 fJ at ff_hot.
- A stop of both tails once an output has risen, with an output stage that holds the result, was reasoned through and not built: a drain held part way keeps its release device on against the winning latch node, so the second-stage tail must be cut too, and the outputs must then hold the result by themselves. Since the drains are empty before the latch decides at ff_hot, it could save nothing there.

### Review

The topology change was read by one fresh reviewer (doc/design_review.rst, section "Review of the third attempt's topology"). Its findings on the width of the release devices, the latch's share of the offset and the kick of the reset switches added `third_direct_mid` and `third_direct_mid_latch`, and the first of them is the chosen point. It found `stopped` to stop nothing at ff_hot, and it was dropped.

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
