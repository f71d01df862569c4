# Input pair, extracted wiring

Made by `make && signoff run signoff/double_tail_comparator.toml` at commit 98e016d (Magic capacitance extraction, `parasitics = "c"`). The figures are the coupling capacitors of the extracted netlist `build/signoff/double_tail_comparator/netlists/input_pair.spice`, summed by net. Device junctions are carried by the devices' `ad`, `as`, `pd` and `ps` and are not in these sums.

| net | wiring to every other net (fF) |
|---|---|
| `dip` | 6.345 |
| `din` | 6.346 |
| `inp` | 6.98 |
| `inn` | 6.86 |
| `tail` | 9.26 |
| `vss` | 15.95 |

| pair | coupling (fF) |
|---|---|
| `dip`, `din` | 0.89 |
| `dip`, `tail` | 2.30 |
| `din`, `tail` | 2.54 |
| `dip`, `inp` | 0.71 |
| `din`, `inn` | 0.72 |

The drains differ by 0.001 fF. Before the straps of a mirrored pair were drawn over the same span, the `dip` strap ran two track pitches further than the `din` strap and the drains differed by 0.14 fF. The symmetry check of the comparator (`make check-symmetry`) is not built, so these sums are a reading of one extraction and not a gate.

Phetile architecture, section "Sizing start point", allows 2 fF of wiring on `dip` and `din`. The drawn input pair alone carries about 6.3 fF on each, so the comparator's sizing study must take its wiring from this cell's extraction rather than from that allowance.
