<!-- written by python3 -m phetile.studies.comparator_layout; edit the generator, not this file -->

# Double-tail comparator, laid out

![layout of double_tail_comparator](comparator_layout.png)

The comparator is drawn at the sizing study's point `third_direct_mid`, the third attempt's choice and the default of `Sizes`: topology `direct`, with the input pair in facing rows. This report was written at commit 864f844 with uncommitted changes, from the runs that the commands below left in `build/`.

The block's bounding box, guard ring included, is 491.3 um2 (signoff's `double_tail_comparator.area_um2`). The extracted column is the last `signoff run signoff/double_tail_comparator.toml` (`build/signoff/double_tail_comparator`), the schematic column `signoff sim signoff/double_tail_comparator.toml decision energy offset yield --schematic --out build/schematic_sim`. Both run the same benches at the same corners and seeds, and a failed run is given with the first reason its log states.

## decision

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.08 | 1.53, 1.53 ns | 2.23, 2.17 ns |
| ss_cold | 1.08 | 3.10, 3.10 ns | 4.51, 4.49 ns |
| ss_hot | 1.08 | 2.21, 2.21 ns | 3.30, 3.23 ns |
| tt | 1.08 | 1.80, 1.80 ns | 2.67, 2.63 ns |

## energy

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.2 | 171.80 fJ | 219.44 fJ |
| ss_cold | 1.2 | 130.05 fJ | 177.73 fJ |
| ss_hot | 1.2 | 142.96 fJ | 186.75 fJ |
| tt | 1.2 | 133.88 fJ | 177.56 fJ |

## offset

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | sigma 4.90 mV, mean 0.04 mV over 40 | sigma 5.71 mV, mean 0.57 mV over 40 |
| ss_cold | 1.0 | sigma 4.49 mV, mean 0.04 mV over 40 | sigma 4.86 mV, mean 0.45 mV over 40 |
| ss_hot | 1.0 | sigma 5.50 mV, mean -0.07 mV over 40 | sigma 6.85 mV, mean 0.48 mV over 40 |
| tt | 1.0 | sigma 4.52 mV, mean 0.05 mV over 40 | sigma 5.12 mV, mean 0.45 mV over 40 |
| ff_hot | 1.2 | sigma 4.85 mV, mean 0.03 mV over 40 | sigma 5.63 mV, mean 0.78 mV over 40 |
| ss_cold | 1.2 | sigma 4.23 mV, mean 0.06 mV over 40 | sigma 4.51 mV, mean 0.55 mV over 40 |
| ss_hot | 1.2 | sigma 5.31 mV, mean -0.08 mV over 40 | sigma 6.50 mV, mean 0.69 mV over 40 |
| tt | 1.2 | sigma 4.52 mV, mean 0.02 mV over 40 | sigma 5.18 mV, mean 0.64 mV over 40 |

## yield

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ss_cold | 1.0 | 36 of 40 resolved (0.900) | 0 of 40 resolved (0.000) |
| ss_hot | 1.0 | 40 of 40 resolved (1.000) | 40 of 40 resolved (1.000) |

## noise

The noise bench (`python3 -m phetile.noise`) on the schematic (`signoff sim signoff/double_tail_comparator.toml noise --schematic --out build/schematic_noise`) and in the sign-off run.

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | 0.566 mV | 0.593 mV |
| ss_cold | 1.0 | no value: noise: XLNP (latch, gm 5.73e-07 S): a source of 29.36 mV rms is over the 10 mV bound | no value: noise: X22 (latch, gm 2.16e-11 S): a source of 31383.88 mV rms is over the 10 mV bound |
| ss_hot | 1.0 | 0.652 mV | 0.550 mV |
| tt | 1.0 | 0.523 mV | 0.448 mV |
| ff_hot | 1.2 | 0.545 mV | 0.481 mV |
| ss_cold | 1.2 | 0.298 mV | 0.346 mV |
| ss_hot | 1.2 | 0.569 mV | 0.610 mV |
| tt | 1.2 | 0.446 mV | 0.360 mV |

With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV at ss_cold and 1.08 V in 4.60 and 4.59 ns (+1 mV and -1 mV).

## Gap between schematic and extraction

The worst figure of each row over its corners and supplies, as the two columns above give it. The schematic carries no wiring at all, so each gap is the extracted wiring of the table below: the drains' load slows the first stage and the latch's slows regeneration, which lengthens the decision and the time that the tail currents flow, and so raises the energy. The two offset columns draw their 40 samples on devices listed in another order, so part of the offset gap is the draw. The expected sigma from the sensitivity budget was not computed on the extraction, because the study's budget shifts the thresholds of the schematic's named groups and the extracted netlist does not carry those names.

| row | schematic | extracted | gap |
|---|---|---|---|
| decision_time | 3.10 ns | 4.51 ns | +1.41 ns |
| energy | 171.80 fJ | 219.44 fJ | +47.64 fJ |
| offset sigma | 5.50 mV | 6.85 mV | +1.35 mV |
| yield | 0.90 | 0.00 | -0.90 |

## Wiring

The coupling capacitors of the extracted netlist that the sign-off run simulated, summed by net with `phetile.wiring`, beside the compact wiring model that the third sizing attempt put on each net and that `make check-wiring` holds the extraction to.

| net | extracted (fF) | budget (fF) |
|---|---|---|
| `dip` | 5.060 | 3.0 |
| `din` | 5.051 | 3.0 |
| `latp` | 4.875 | 2.0 |
| `latn` | 4.878 | 2.0 |
| `senp` | 1.756 | 1.5 |
| `senn` | 1.744 | 1.5 |
| `outp` | 0.706 | 1.5 |
| `outn` | 0.706 | 1.5 |
| `tail` | 7.464 | 5.0 |
| `tail2` | 1.538 | none |
| `clk` | 5.298 | none |
| `clkb` | 2.250 | 2.0 |
| `dip` to `tail` | 0.892 | 0.5 |
| `din` to `tail` | 0.875 | 0.5 |
