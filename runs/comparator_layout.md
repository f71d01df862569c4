<!-- written by python3 -m phetile.studies.comparator_layout; edit the generator, not this file -->

# Double-tail comparator, laid out

![layout of double_tail_comparator](comparator_layout.png)

The comparator is drawn at the sizing study's point `third_direct_reset`, the default of `Sizes`: topology `direct`, with the input pair in facing rows. This report was written at commit 78a4e5f with uncommitted changes, from the runs that the commands below left in `build/`.

The block's bounding box, guard ring included, is 419.2 um2 (signoff's `double_tail_comparator.area_um2`). The extracted column is the last `signoff run signoff/double_tail_comparator.toml` (`build/signoff/double_tail_comparator`), the schematic column `signoff sim signoff/double_tail_comparator.toml decision energy offset yield --schematic --out build/schematic_sim`. Both run the same benches at the same corners and seeds, and a failed run is given with the first reason its log states.

## decision

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.08 | 1.46, 1.46 ns | 1.92, 1.92 ns |
| ss_cold | 1.08 | 3.12, 3.12 ns | 4.18, 4.19 ns |
| ss_hot | 1.08 | 2.12, 2.12 ns | 2.81, 2.83 ns |
| tt | 1.08 | 1.77, 1.77 ns | 2.36, 2.39 ns |

## energy

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.2 | 178.24 fJ | 216.26 fJ |
| ss_cold | 1.2 | 132.61 fJ | 171.26 fJ |
| ss_hot | 1.2 | 146.01 fJ | 181.03 fJ |
| tt | 1.2 | 136.62 fJ | 171.85 fJ |

## offset

The expected sigma is the sizing study's sensitivity budget run on the extracted netlist (`python3 -m phetile.studies.extraction_budget`, `build/extraction_budget/budget.json`). Each group's threshold is shifted by 10 mV either way on every extracted finger that stands for it, and the sensitivities are weighted by the kit's mismatch coefficients. It is a second estimate of the 40-sample sigma beside it, from no random draw.

| corner | VDD (V) | schematic | extracted | expected from the budget |
|---|---|---|---|---|
| ff_hot | 1.0 | sigma 4.83 mV, mean 0.05 mV over 40 | sigma 5.34 mV, mean 0.28 mV over 40 | 5.11 mV |
| ss_cold | 1.0 | sigma 4.45 mV, mean 0.04 mV over 40 | sigma 4.78 mV, mean 0.30 mV over 40 | 4.58 mV |
| ss_hot | 1.0 | sigma 5.43 mV, mean -0.07 mV over 40 | sigma 6.21 mV, mean 0.45 mV over 40 | 5.93 mV |
| tt | 1.0 | sigma 4.47 mV, mean 0.05 mV over 40 | sigma 4.94 mV, mean 0.20 mV over 40 | 4.70 mV |
| ff_hot | 1.2 | sigma 4.75 mV, mean 0.04 mV over 40 | sigma 5.16 mV, mean 0.42 mV over 40 | 4.96 mV |
| ss_cold | 1.2 | sigma 4.22 mV, mean 0.06 mV over 40 | sigma 4.42 mV, mean 0.28 mV over 40 | 4.28 mV |
| ss_hot | 1.2 | sigma 5.21 mV, mean -0.05 mV over 40 | sigma 5.79 mV, mean 0.56 mV over 40 | 5.60 mV |
| tt | 1.2 | sigma 4.47 mV, mean 0.02 mV over 40 | sigma 4.84 mV, mean 0.33 mV over 40 | 4.67 mV |

The budget's terms of 0.3 mV or more, in mV, each row a group and its mirror image, named by the first of the two in alphabetical order (A holds both halves of the input pair).

| group | ff_hot at 1 V | ss_cold at 1 V | ss_hot at 1 V | tt at 1 V | ff_hot at 1.2 V | ss_cold at 1.2 V | ss_hot at 1.2 V | tt at 1.2 V |
|---|---|---|---|---|---|---|---|---|
| A | 3.19 | 3.24 | 3.21 | 3.22 | 3.19 | 3.24 | 3.22 | 3.22 |
| LNN | 0.40 | 0.00 | 0.09 | 0.02 | 0.57 | 0.01 | 0.23 | 0.11 |
| LPN | 3.15 | 2.54 | 4.20 | 2.67 | 3.20 | 2.35 | 4.07 | 2.91 |
| QN | 2.40 | 1.99 | 2.69 | 2.13 | 1.97 | 1.52 | 2.09 | 1.72 |

## yield

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ss_cold | 1.0 | 28 of 40 resolved (0.700) | 0 of 40 resolved (0.000) |
| ss_hot | 1.0 | 40 of 40 resolved (1.000) | 40 of 40 resolved (1.000) |

## noise

The noise bench (`python3 -m phetile.noise`) on the schematic (`signoff sim signoff/double_tail_comparator.toml noise --schematic --out build/schematic_noise`) and in the sign-off run.

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | 0.557 mV | 0.633 mV |
| ss_cold | 1.0 | no value: noise: XLNP (latch, gm 1.15e-06 S): a source of 20.71 mV rms is over the 10 mV bound | no value: noise: X14 (latch, gm 2.23e-11 S): a source of 33835.08 mV rms is over the 10 mV bound |
| ss_hot | 1.0 | 0.642 mV | 0.599 mV |
| tt | 1.0 | 0.509 mV | 0.476 mV |
| ff_hot | 1.2 | 0.543 mV | 0.542 mV |
| ss_cold | 1.2 | 0.294 mV | 0.372 mV |
| ss_hot | 1.2 | 0.557 mV | 0.602 mV |
| tt | 1.2 | 0.436 mV | 0.372 mV |

With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV at ss_cold and 1.08 V in 4.27 and 4.29 ns (+1 mV and -1 mV).

## Gap between schematic and extraction

The worst figure of each row over its corners and supplies, as the two columns above give it. The schematic carries no wiring at all, so each gap is the extracted wiring of the table below: the drains' load slows the first stage and the latch's slows regeneration, which lengthens the decision and the time that the tail currents flow, and so raises the energy. The two offset columns draw their 40 samples on devices listed in another order, so part of the offset gap is the draw.

| row | schematic | extracted | gap |
|---|---|---|---|
| decision_time | 3.12 ns | 4.19 ns | +1.07 ns |
| energy | 178.24 fJ | 216.26 fJ | +38.01 fJ |
| offset sigma | 5.43 mV | 6.21 mV | +0.77 mV |
| yield | 0.70 | 0.00 | -0.70 |

## Wiring

The coupling capacitors of the extracted netlist that the sign-off run simulated, summed by net with `phetile.wiring`, beside the compact wiring model that the third sizing attempt put on each net and that `make check-wiring` holds the extraction to.

| net | extracted (fF) | budget (fF) |
|---|---|---|
| `dip` | 4.103 | 3.0 |
| `din` | 4.099 | 3.0 |
| `latp` | 3.604 | 2.0 |
| `latn` | 3.612 | 2.0 |
| `senp` | 1.260 | 1.5 |
| `senn` | 1.260 | 1.5 |
| `outp` | 0.508 | 1.5 |
| `outn` | 0.508 | 1.5 |
| `tail` | 6.247 | 5.0 |
| `tail2` | 1.188 | none |
| `clk` | 4.797 | none |
| `clkb` | 1.972 | 2.0 |
| `dip` to `tail` | 0.580 | 0.5 |
| `din` to `tail` | 0.474 | 0.5 |
