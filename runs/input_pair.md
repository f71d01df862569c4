# Input pair, extracted wiring

The figures are the coupling capacitors of Magic's extracted netlist (`parasitics = "c"`), summed by net with `python3 -m phetile.studies.wiring NETLIST dip din inp inn tail vss` (the module is now `phetile.wiring`). Device junctions are carried by the devices' `ad`, `as`, `pd` and `ps` and are not in these sums. `tests/test_wiring.py` extracts the current cell again with `signoff extract` and holds the last column to it within 1 %. The fourth column is the facing rows as the comparator first drew them: the lower row upside down, both rows' drains on lines of their own in one channel between them, sources and gates outward, and split contacts, so that no drain wire runs beside a source wire (`signoff extract signoff/double_tail_comparator.toml input_pair`, on the tree that adds the column). The last column is the same rows with the channel that the comparator now draws.

| net | 1.5/0.6 x2 units, at 98e016d (fF) | 4/0.35 x2 units, drain spacing 0 (fF) | 4/0.35 x2 units, drain spacing 0.5 um (fF) | 4/0.35 x2 units, facing rows (fF) | 4/0.35 x2 units, facing rows, nested channel (fF) |
|---|---|---|---|---|---|
| `dip` | 6.345 | 7.678 | 7.104 | 2.576 | 1.981 |
| `din` | 6.346 | 7.685 | 7.104 | 2.535 | 1.959 |
| `inp` | 6.98 | 6.667 | 6.990 | 7.180 | 6.791 |
| `inn` | 6.86 | 6.572 | 6.899 | 7.182 | 6.764 |
| `tail` | 9.26 | 13.095 | 12.491 | 5.893 | 5.081 |
| `vss` | 15.95 | 15.229 | 16.822 | 10.732 | 10.393 |

The first column is the cell that the first sizing attempt used, extracted by `make && signoff run signoff/double_tail_comparator.toml` at commit 98e016d. The second and third are the unit of the second attempt (4/0.35 um, two fingers, 16/0.35 um a side), drawn once with the compiler's default routing and once with the 0.5 um of extra spacing that `input_pair` now asks for around every drain track and strap (`DRAIN_SPACING`). The second was extracted with `signoff extract` from a copy of the cell built with `drain_spacing=0`, the third with `signoff extract signoff/double_tail_comparator.toml input_pair`, both on the tree that adds the comparator's layout.

The spacing takes 0.58 fF (7.5 %) off each drain, at a cost of 84 um2 of area (238.7 to 322.1 um2), because the drains' tracks and straps stand apart from the `tail` and `vss` tracks and from each other. Most of what remains lies inside the units, where each drain's contact column sits 0.37 um from its two source columns over the 2 um finger: in the third column `dip` couples 3.29 fF to `tail`, 2.26 fF to `vss`, 0.89 fF to `inp` and 0.65 fF to `din`. Shorter straps would not help here, since each drain has only one strap a side, and a track on met3 would add a via stack to every drain. The two drains differ by less than 0.001 fF in the cell. The symmetry check of the comparator (`make check-symmetry`) is not built, so these sums are a reading of one extraction and not a gate.

In the comparator the drains carry 11.4 to 11.5 fF of wiring in all (`runs/comparator_layout.md`), against the 6.35 fF that the sizing study took from the first attempt's pair.

The facing rows of the fourth column take each drain to 2.5 to 2.6 fF and the tail to 5.9 fF in 234 um2. Each drain's contacts cover the 40 % of its finger away from the gate head and each source's the 40 % next to it, so the two contact columns no longer run side by side, and the drains meet in a channel that holds no source or gate track. The drains differ by 0.04 fF, whose cause was not traced. Each drain's two lines are joined by one met3 on its own strap farthest from the middle, and each join crosses one line of the other drain.

The fifth column takes each drain to 2.0 fF and the tail to 5.1 fF in 205 um2, with the devices and the pattern of the fourth. Three changes make it. First, the upper row's lines are nested round the lower row's, so that `din`'s two lines lie side by side in the middle of the channel and are linked in met1, and only `dip` needs a met3 join, on the axis. Each line now runs only between its own row's drains. In the fourth column each join stood on the strap farthest from the middle, which stretched one line of each drain over the whole channel beside the other drain's line and put `dip`'s join over a `din` column. Second, the tail's tracks are joined in met2 in the gap beside the left dummy instead of in met3 on the axis, where the join crossed all four drain lines. Third, every row's tracks are drawn nearer its diffusion: the first drain line lies over the poly end caps, 0.43 um nearer than before, and the tail track lies just past the gate heads, 0.3 um nearer, which shortens every column.

| coupling | fourth column (fF) | fifth column (fF) |
|---|---|---|
| `dip` to `din` | 1.084 | 0.813 |
| `dip` to `tail` | 0.477 | 0.325 |
| `din` to `tail` | 0.435 | 0.229 |
| `dip` to `vss` | 0.584 | 0.355 |
| `tail` to `inp` | 1.78 | 1.50 |
| `tail` to `inn` | 1.61 | 1.27 |

The two drains are no longer images of each other in the channel. `dip`'s lines lie next to the rows, where they meet the sources' diffusion and the gates' end caps, and `din`'s lie between them, over the substrate. `dip` couples 0.096 fF more to `tail` and 0.14 fF more to the gates, and `din` 0.21 fF more to `vss`, so the two totals differ by 0.022 fF. The mirrored order, in which each drain takes one outer and one inner line, keeps those couplings within 0.011 fF of each other but puts 2.24 fF on each drain and 1.03 fF between them, because three pairs of lines of the two drains then run side by side. A row of `DABD` alone carries 0.053 fF between its two drains, so about 0.3 fF of what is left between the drains lies inside the rows, where neighbouring units' drain contacts and straps stand 1.26 um apart. Wider drain spacing moves little (0.25 um gives 1.99 fF on `dip`, 0.75 um gives 2.00 fF).
