<!-- written by python3 -m phetile.studies.comparator_layout; edit the generator, not this file -->

# Double-tail comparator, laid out

![layout of double_tail_comparator](comparator_layout.png)

The comparator is drawn at the sizing study's point `third_direct_mid`, the third attempt's choice and the default of `Sizes`: topology `direct`, with the input pair in facing rows. This report was written at commit 4d9601e with uncommitted changes, from the runs that the commands below left in `build/`.

The block's bounding box, guard ring included, is 487.3 um2 (signoff's `double_tail_comparator.area_um2`). The extracted column is the last `signoff run signoff/double_tail_comparator.toml` (`build/signoff/double_tail_comparator`), the schematic column `signoff sim signoff/double_tail_comparator.toml decision energy offset yield --schematic --out build/schematic_sim`. Both run the same benches at the same corners and seeds, and a failed run is given with the first reason its log states.

## decision

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.08 | 1.53, 1.53 ns | 2.24, 2.22 ns |
| ss_cold | 1.08 | 3.10, 3.10 ns | 4.56, 4.55 ns |
| ss_hot | 1.08 | 2.21, 2.21 ns | 3.34, 3.31 ns |
| tt | 1.08 | 1.80, 1.80 ns | 2.70, 2.69 ns |

## energy

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.2 | 171.80 fJ | 220.24 fJ |
| ss_cold | 1.2 | 130.05 fJ | 178.86 fJ |
| ss_hot | 1.2 | 142.96 fJ | 187.72 fJ |
| tt | 1.2 | 133.88 fJ | 178.64 fJ |

## offset

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | sigma 4.90 mV, mean 0.04 mV over 40 | sigma 5.12 mV, mean -0.94 mV over 40 |
| ss_cold | 1.0 | sigma 4.49 mV, mean 0.04 mV over 40 | sigma 4.36 mV, mean -0.84 mV over 40 |
| ss_hot | 1.0 | sigma 5.50 mV, mean -0.07 mV over 40 | sigma 5.76 mV, mean -0.98 mV over 40 |
| tt | 1.0 | sigma 4.52 mV, mean 0.05 mV over 40 | sigma 4.55 mV, mean -0.88 mV over 40 |
| ff_hot | 1.2 | sigma 4.85 mV, mean 0.03 mV over 40 | sigma 5.14 mV, mean -0.83 mV over 40 |
| ss_cold | 1.2 | sigma 4.23 mV, mean 0.06 mV over 40 | sigma 4.15 mV, mean -0.76 mV over 40 |
| ss_hot | 1.2 | sigma 5.31 mV, mean -0.08 mV over 40 | sigma 5.60 mV, mean -0.84 mV over 40 |
| tt | 1.2 | sigma 4.52 mV, mean 0.02 mV over 40 | sigma 4.64 mV, mean -0.78 mV over 40 |

## yield

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ss_cold | 1.0 | 36 of 40 resolved (0.900) | 0 of 40 resolved (0.000) |
| ss_hot | 1.0 | 40 of 40 resolved (1.000) | 40 of 40 resolved (1.000) |

## noise

The noise bench (`python3 -m phetile.noise`) on the schematic (`signoff sim signoff/double_tail_comparator.toml noise --schematic --out build/schematic_noise`) and in the sign-off run.

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | 0.566 mV | 0.545 mV |
| ss_cold | 1.0 | no value: noise: XLNP (latch, gm 5.73e-07 S): a source of 29.36 mV rms is over the 10 mV bound | no value: noise: X14 (latch, gm 2.04e-11 S): a source of 33193.51 mV rms is over the 10 mV bound |
| ss_hot | 1.0 | 0.652 mV | 0.533 mV |
| tt | 1.0 | 0.523 mV | 0.448 mV |
| ff_hot | 1.2 | 0.545 mV | 0.594 mV |
| ss_cold | 1.2 | 0.298 mV | no value: noise: X14 (latch, gm 5.07e-06 S): a source of 10.12 mV rms is over the 10 mV bound |
| ss_hot | 1.2 | 0.569 mV | 0.552 mV |
| tt | 1.2 | 0.446 mV | 0.460 mV |

With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV at ss_cold and 1.08 V in 4.65 and 4.64 ns (+1 mV and -1 mV).

## Gap between schematic and extraction

The worst figure of each row over its corners and supplies, as the two columns above give it. The schematic carries no wiring at all, so each gap is the extracted wiring of the table below: the drains' load slows the first stage and the latch's slows regeneration, which lengthens the decision and the time that the tail currents flow, and so raises the energy. The two offset columns draw their 40 samples on devices listed in another order, so part of the offset gap is the draw. The expected sigma from the sensitivity budget was not computed on the extraction, because the study's budget shifts the thresholds of the schematic's named groups and the extracted netlist does not carry those names.

| row | schematic | extracted | gap |
|---|---|---|---|
| decision_time | 3.10 ns | 4.56 ns | +1.46 ns |
| energy | 171.80 fJ | 220.24 fJ | +48.44 fJ |
| offset sigma | 5.50 mV | 5.76 mV | +0.26 mV |
| yield | 0.90 | 0.00 | -0.90 |

## Wiring

The coupling capacitors of the extracted netlist that the sign-off run simulated, summed by net with `phetile.wiring`, beside the compact wiring model that the third sizing attempt put on each net and that `make check-wiring` holds the extraction to.

| net | extracted (fF) | budget (fF) |
|---|---|---|
| `dip` | 5.126 | 3.0 |
| `din` | 5.118 | 3.0 |
| `latp` | 5.098 | 2.0 |
| `latn` | 5.142 | 2.0 |
| `senp` | 1.929 | 1.5 |
| `senn` | 1.924 | 1.5 |
| `outp` | 0.766 | 1.5 |
| `outn` | 0.766 | 1.5 |
| `tail` | 7.464 | 5.0 |
| `tail2` | 1.535 | none |
| `clk` | 5.249 | none |
| `clkb` | 2.250 | 2.0 |
| `dip` to `tail` | 0.894 | 0.5 |
| `din` to `tail` | 0.879 | 0.5 |
