<!-- written by python3 -m phetile.studies.comparator_layout; edit the generator, not this file -->

# Double-tail comparator, laid out

![layout of double_tail_comparator](comparator_layout.png)

The comparator is drawn at the sizing study's point `drawn`, the second attempt's `second_reset_min` with reset switches and the `clkd` pull-down of 0.84/0.35 um. This report was written at commit b859522, from the runs that the commands below left in `build/`.

The block's bounding box, guard ring included, is 706.3 um2 (signoff's `double_tail_comparator.area_um2`). The extracted column is the last `signoff run signoff/double_tail_comparator.toml` (`build/signoff/double_tail_comparator`), the schematic column `signoff sim signoff/double_tail_comparator.toml decision energy offset yield --schematic --out build/schematic_sim`. Both run the same benches at the same corners and seeds, and a failed run is given with the first reason its log states.

## decision

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.08 | 1.50, 1.50 ns | 2.60, 2.57 ns |
| ss_cold | 1.08 | 3.26, 3.26 ns | no value: decision: no output crossed VDD/2 before reset for sign 1 |
| ss_hot | 1.08 | 2.26, 2.26 ns | 4.00, 4.06 ns |
| tt | 1.08 | 1.88, 1.88 ns | 3.49, 3.39 ns |

## energy

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.2 | 199.81 fJ | 302.20 fJ |
| ss_cold | 1.2 | 137.39 fJ | 245.94 fJ |
| ss_hot | 1.2 | 160.82 fJ | 257.33 fJ |
| tt | 1.2 | 148.54 fJ | 247.54 fJ |

## offset

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | sigma 4.00 mV, mean 0.69 mV over 24, 16 of 40 failed (offset: both outputs crossed VDD/2 at step 13) | sigma 8.64 mV, mean 1.30 mV over 36, 4 of 40 failed (offset: both outputs crossed VDD/2 at step 13) |
| ss_cold | 1.0 | sigma 4.52 mV, mean -0.20 mV over 40 | sigma 6.91 mV, mean 0.45 mV over 40 |
| tt | 1.0 | sigma 4.50 mV, mean -0.18 mV over 40 | sigma 7.78 mV, mean 0.71 mV over 40 |
| tt | 1.2 | sigma 4.48 mV, mean -0.07 mV over 40 | sigma 7.41 mV, mean 0.62 mV over 40 |

## yield

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ss_cold | 1.0 | 26 of 40 resolved (0.650) | 0 of 40 resolved (0.000) |
| ss_hot | 1.0 | 40 of 40 resolved (1.000) | 37 of 40 resolved (0.925) |

With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV at ss_cold and 1.08 V in 6.58 and 6.55 ns (+1 mV and -1 mV).

## Wiring

The coupling capacitors of the extracted netlist that the sign-off run simulated, summed by net with `phetile.studies.wiring`. The sizing study added 6.35 fF to `dip` and `din` and 2 fF to `latp` and `latn`.

| net | wiring to every other net (fF) |
|---|---|
| `dip` | 11.513 |
| `din` | 11.606 |
| `latp` | 6.767 |
| `latn` | 6.225 |
| `senp` | 4.445 |
| `senn` | 4.384 |
| `outp` | 2.554 |
| `outn` | 2.550 |
| `tail` | 14.238 |
| `tail2` | 1.634 |
| `clkb` | 3.994 |
| `clkd` | 10.132 |
