<!-- written by python3 -m phetile.studies.comparator_layout; edit the generator, not this file -->

# Double-tail comparator, laid out

![layout of double_tail_comparator](comparator_layout.png)

The comparator is drawn at the sizing study's point `third_direct_mid`, the third attempt's choice and the default of `Sizes`: topology `direct`, with the input pair in facing rows. This report was written at commit b6f6257, from the runs that the commands below left in `build/`.

The block's bounding box, guard ring included, is 425.1 um2 (signoff's `double_tail_comparator.area_um2`). The extracted column is the last `signoff run signoff/double_tail_comparator.toml` (`build/signoff/double_tail_comparator`), the schematic column `signoff sim signoff/double_tail_comparator.toml decision energy offset yield --schematic --out build/schematic_sim`. Both run the same benches at the same corners and seeds, and a failed run is given with the first reason its log states.

## decision

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.08 | 1.53, 1.53 ns | 2.03, 2.02 ns |
| ss_cold | 1.08 | 3.10, 3.10 ns | 4.15, 4.17 ns |
| ss_hot | 1.08 | 2.21, 2.21 ns | 2.98, 2.99 ns |
| tt | 1.08 | 1.80, 1.80 ns | 2.42, 2.45 ns |

## energy

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.2 | 171.80 fJ | 209.69 fJ |
| ss_cold | 1.2 | 130.05 fJ | 168.13 fJ |
| ss_hot | 1.2 | 142.96 fJ | 177.78 fJ |
| tt | 1.2 | 133.88 fJ | 168.73 fJ |

## offset

The expected sigma is the sizing study's sensitivity budget run on the extracted netlist (`python3 -m phetile.studies.extraction_budget`, `build/extraction_budget/budget.json`). Each group's threshold is shifted by 10 mV either way on every extracted finger that stands for it, and the sensitivities are weighted by the kit's mismatch coefficients. It is a second estimate of the 40-sample sigma beside it, from no random draw.

| corner | VDD (V) | schematic | extracted | expected from the budget |
|---|---|---|---|---|
| ff_hot | 1.0 | sigma 4.90 mV, mean 0.04 mV over 40 | sigma 5.75 mV, mean -2.16 mV over 40 | 5.19 mV |
| ss_cold | 1.0 | sigma 4.49 mV, mean 0.04 mV over 40 | sigma 5.10 mV, mean -1.90 mV over 40 | 4.61 mV |
| ss_hot | 1.0 | sigma 5.50 mV, mean -0.07 mV over 40 | sigma 6.68 mV, mean -2.63 mV over 40 | 6.04 mV |
| tt | 1.0 | sigma 4.52 mV, mean 0.05 mV over 40 | sigma 5.25 mV, mean -2.10 mV over 40 | 4.76 mV |
| ff_hot | 1.2 | sigma 4.85 mV, mean 0.03 mV over 40 | sigma 5.75 mV, mean -1.93 mV over 40 | 5.08 mV |
| ss_cold | 1.2 | sigma 4.23 mV, mean 0.06 mV over 40 | sigma 4.85 mV, mean -1.75 mV over 40 | 4.31 mV |
| ss_hot | 1.2 | sigma 5.31 mV, mean -0.08 mV over 40 | sigma 6.44 mV, mean -2.30 mV over 40 | 5.72 mV |
| tt | 1.2 | sigma 4.52 mV, mean 0.02 mV over 40 | sigma 5.35 mV, mean -1.96 mV over 40 | 4.75 mV |

The budget's terms of 0.3 mV or more, in mV, each row a group and its mirror image, named by the first of the two in alphabetical order (A holds both halves of the input pair).

| group | ff_hot at 1 V | ss_cold at 1 V | ss_hot at 1 V | tt at 1 V | ff_hot at 1.2 V | ss_cold at 1.2 V | ss_hot at 1.2 V | tt at 1.2 V |
|---|---|---|---|---|---|---|---|---|
| A | 3.19 | 3.24 | 3.21 | 3.22 | 3.19 | 3.24 | 3.21 | 3.22 |
| LNN | 0.45 | 0.00 | 0.10 | 0.02 | 0.64 | 0.01 | 0.24 | 0.13 |
| LPN | 3.26 | 2.58 | 4.31 | 2.74 | 3.35 | 2.39 | 4.22 | 3.02 |
| QN | 2.44 | 2.02 | 2.74 | 2.18 | 2.00 | 1.54 | 2.13 | 1.75 |

## yield

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ss_cold | 1.0 | 36 of 40 resolved (0.900) | 0 of 40 resolved (0.000) |
| ss_hot | 1.0 | 40 of 40 resolved (1.000) | 40 of 40 resolved (1.000) |

## noise

The noise bench (`python3 -m phetile.noise`) on the schematic (`signoff sim signoff/double_tail_comparator.toml noise --schematic --out build/schematic_noise`) and in the sign-off run.

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | 0.566 mV | 0.554 mV |
| ss_cold | 1.0 | no value: noise: XLNP (latch, gm 5.73e-07 S): a source of 29.36 mV rms is over the 10 mV bound | no value: noise: X19 (latch, gm 1.51e-10 S): a source of 4459.14 mV rms is over the 10 mV bound |
| ss_hot | 1.0 | 0.652 mV | 0.676 mV |
| tt | 1.0 | 0.523 mV | 0.481 mV |
| ff_hot | 1.2 | 0.545 mV | 0.601 mV |
| ss_cold | 1.2 | 0.298 mV | 0.327 mV |
| ss_hot | 1.2 | 0.569 mV | 0.564 mV |
| tt | 1.2 | 0.446 mV | 0.473 mV |

With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV at ss_cold and 1.08 V in 4.25 and 4.28 ns (+1 mV and -1 mV).

## Gap between schematic and extraction

The worst figure of each row over its corners and supplies, as the two columns above give it. The schematic carries no wiring at all, so each gap is the extracted wiring of the table below: the drains' load slows the first stage and the latch's slows regeneration, which lengthens the decision and the time that the tail currents flow, and so raises the energy. The two offset columns draw their 40 samples on devices listed in another order, so part of the offset gap is the draw.

| row | schematic | extracted | gap |
|---|---|---|---|
| decision_time | 3.10 ns | 4.17 ns | +1.07 ns |
| energy | 171.80 fJ | 209.69 fJ | +37.89 fJ |
| offset sigma | 5.50 mV | 6.68 mV | +1.18 mV |
| yield | 0.90 | 0.00 | -0.90 |

## Wiring

The coupling capacitors of the extracted netlist that the sign-off run simulated, summed by net with `phetile.wiring`, beside the compact wiring model that the third sizing attempt put on each net and that `make check-wiring` holds the extraction to.

| net | extracted (fF) | budget (fF) |
|---|---|---|
| `dip` | 4.003 | 3.0 |
| `din` | 4.000 | 3.0 |
| `latp` | 3.640 | 2.0 |
| `latn` | 3.639 | 2.0 |
| `senp` | 1.257 | 1.5 |
| `senn` | 1.258 | 1.5 |
| `outp` | 0.506 | 1.5 |
| `outn` | 0.506 | 1.5 |
| `tail` | 6.247 | 5.0 |
| `tail2` | 1.187 | none |
| `clk` | 4.741 | none |
| `clkb` | 1.972 | 2.0 |
| `dip` to `tail` | 0.580 | 0.5 |
| `din` to `tail` | 0.474 | 0.5 |
