<!-- written by python3 -m phetile.studies.comparator_layout; edit the generator, not this file -->

# Double-tail comparator, laid out

![layout of double_tail_comparator](comparator_layout.png)

The comparator is drawn at the sizing study's point `drawn`, the second attempt's `second_reset_min` with reset switches and the `clkd` pull-down of 0.84/0.35 um. This report was written at commit c71f9ac with uncommitted changes, from the runs that the commands below left in `build/`.

The block's bounding box, guard ring included, is 706.3 um2 (signoff's `double_tail_comparator.area_um2`). The extracted column is the last `signoff run signoff/double_tail_comparator.toml` (`build/signoff/double_tail_comparator`), the schematic column `signoff sim signoff/double_tail_comparator.toml decision energy offset yield --schematic --out build/schematic_sim`. Both run the same benches at the same corners and seeds, and a failed run is given with the first reason its log states.

## decision

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.08 | 1.50, 1.50 ns | 2.56, 2.71 ns |
| ss_cold | 1.08 | 3.26, 3.26 ns | no value: decision: no output crossed VDD/2 before reset for sign 1 |
| ss_hot | 1.08 | 2.26, 2.26 ns | 4.01, 4.19 ns |
| tt | 1.08 | 1.88, 1.88 ns | 3.44, 3.56 ns |

## energy

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.2 | 205.39 fJ | 308.87 fJ |
| ss_cold | 1.2 | 141.26 fJ | 252.15 fJ |
| ss_hot | 1.2 | 165.66 fJ | 265.15 fJ |
| tt | 1.2 | 153.18 fJ | 254.05 fJ |

## offset

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ff_hot | 1.0 | sigma 4.00 mV, mean 0.69 mV over 24, 16 of 40 failed (offset: both outputs crossed VDD/2 at step 13) | sigma 8.36 mV, mean -0.58 mV over 25, 15 of 40 failed (offset: both outputs crossed VDD/2 at step 12) |
| ss_cold | 1.0 | sigma 4.52 mV, mean -0.20 mV over 40 | sigma 6.90 mV, mean 0.40 mV over 40 |
| ss_hot | 1.0 | sigma 5.72 mV, mean -0.40 mV over 39, 1 of 40 failed (offset: both outputs crossed VDD/2 at step 13) | sigma 11.84 mV, mean 0.83 mV over 39, 1 of 40 failed (offset: both outputs crossed VDD/2 at step 10) |
| tt | 1.0 | sigma 4.50 mV, mean -0.18 mV over 40 | sigma 7.78 mV, mean 0.40 mV over 40 |
| ff_hot | 1.2 | sigma 4.37 mV, mean -1.18 mV over 16, 24 of 40 failed (offset: both outputs crossed VDD/2 at step 13) | sigma 7.64 mV, mean -1.10 mV over 20, 20 of 40 failed (offset: both outputs crossed VDD/2 at step 13) |
| ss_cold | 1.2 | sigma 4.29 mV, mean -0.06 mV over 40 | sigma 6.13 mV, mean 0.23 mV over 40 |
| ss_hot | 1.2 | sigma 5.45 mV, mean -0.50 mV over 37, 3 of 40 failed (offset: both outputs crossed VDD/2 at step 13) | sigma 11.05 mV, mean 0.78 mV over 37, 3 of 40 failed (offset: both outputs crossed VDD/2 at step 11) |
| tt | 1.2 | sigma 4.48 mV, mean -0.07 mV over 40 | sigma 7.47 mV, mean 0.04 mV over 40 |

## yield

| corner | VDD (V) | schematic | extracted |
|---|---|---|---|
| ss_cold | 1.0 | 26 of 40 resolved (0.650) | 0 of 40 resolved (0.000) |
| ss_hot | 1.0 | 40 of 40 resolved (1.000) | 35 of 40 resolved (0.875) |

With the sizing study's 20 ns evaluation (`sizing.stretched`), the extracted netlist decides 1 mV at ss_cold and 1.08 V in 6.59 and 6.64 ns (+1 mV and -1 mV).

## Wiring

The coupling capacitors of the extracted netlist that the sign-off run simulated, summed by net with `phetile.wiring`. The sizing study added 6.35 fF to `dip` and `din` and 2 fF to `latp` and `latn`.

| net | wiring to every other net (fF) |
|---|---|
| `dip` | 11.521 |
| `din` | 11.617 |
| `latp` | 6.898 |
| `latn` | 6.862 |
| `senp` | 4.411 |
| `senn` | 4.423 |
| `outp` | 2.552 |
| `outn` | 2.552 |
| `tail` | 14.238 |
| `tail2` | 1.634 |
| `clkb` | 3.994 |
| `clkd` | 10.255 |
