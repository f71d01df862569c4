# Row cells, area and extracted wiring

Made by `make && signoff run signoff/double_tail_comparator.toml` at commit b56154d (Magic capacitance extraction, `parasitics = "c"`). The areas and the wiring totals are signoff's figures `CELL.area_um2` and `CELL.wiring_fF`. The sums by net add the coupling capacitors of each extracted netlist under `build/signoff/double_tail_comparator/netlists/`, with

```
awk '/^Cw/ {c[$2]+=$4; c[$3]+=$4} END {for (n in c) printf "%s %.3f\n", n, c[n]*1e15}' CELL.spice
```

Device junctions are carried by the devices' `ad`, `as`, `pd` and `ps` and are not in these sums. Every cell passed DRC, LVS and extraction in that run.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| `latch` | 56.08 | 10.49 |
| `reset_switch` | 10.50 | 2.44 |
| `clock_buffer` | 31.14 | 6.74 |
| `output_buffer` | 57.72 | 12.41 |

| cell | net | wiring to every other net (fF) |
|---|---|---|
| `latch` | `latp` | 3.353 |
| `latch` | `latn` | 3.345 |
| `latch` | `dip` | 0.452 |
| `latch` | `din` | 0.473 |
| `latch` | `tail2` | 1.653 |
| `latch` | `clkb` | 0.612 |
| `output_buffer` | `latp`, `latn` | 0.944 each |
| `output_buffer` | `senp`, `senn` | 2.967 each |
| `output_buffer` | `outp`, `outn` | 1.688 each |
| `reset_switch` | `dip`, `din` | 0.290 each |
| `reset_switch` | `clkd` | 0.674 |
| `clock_buffer` | `clk` | 0.925 |
| `clock_buffer` | `clkb` | 2.802 |
| `clock_buffer` | `clkd` | 1.918 |

The two latch nodes differ by 0.008 fF, and `latp` couples 0.86 fF to `latn`. Part of that coupling lies inside the devices, whose gate and drain are the two latch nodes, and part in the gate channels, where both nodes cross the axis. `dip` and `din` differ by 0.021 fF in the latch, because `T2`'s source and drain straps are not mirror images. The `reset_switch` has no p-tap, so Magic names its substrate `untied_substrate`, and its n-well couples 1.85 fF to it. In the comparator the substrate is `vss`.

Inside these cells alone each latch node carries 4.3 fF of wiring (3.35 in the latch and 0.94 at the output buffer's inputs), against the 2 fF that the sizing study added, before any wiring between the cells. `dip` and `din` carry 0.74 to 0.76 fF more than the input pair's 6.35 fF. The symmetry check of the comparator (`make check-symmetry`) is not built, so these sums are a reading of one extraction and not a gate.
