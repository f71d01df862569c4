# Array compiler, size cases

## Sign-off of the size cases

Made by `make && signoff run signoff/double_tail_comparator.toml` at commit 412855e. Every size case of `tests/cases/array_sizes.tsv` passed the kit's KLayout deck, Magic's full rules, LVS and extraction. The run ended in SIGNOFF OPEN, open only on the comparator's rows of `signoff/pending`.

| cell | pattern | nf | W (um) | L (um) | area (um2) |
|---|---|---|---|---|---|
| `array_dabbad` | DABBAD/DBAABD | 2 | 1.5 | 0.6 | 265.49 |
| `array_min_nf1` | DABBAD/DBAABD | 1 | 0.42 | 0.35 | 169.66 |
| `array_min_nf3` | DABABD/DBABAD | 3 | 1.26 | 0.35 | 242.81 |
| `array_long` | DABABD/DBABAD | 2 | 1.0 | 1.2 | 316.93 |
| `array_nf4` | DABBAD/DBAABD | 4 | 2.0 | 0.5 | 355.22 |
| `array_wide` | DABABD/DBABAD | 1 | 5.0 | 0.5 | 284.81 |
| `array_three` | DABCCBAD/DCBAABCD | 2 | 1.0 | 0.35 | 324.24 |
| `array_four_rows` | DABBAD/DBAABD/DBAABD/DABBAD | 2 | 0.84 | 0.35 | 401.52 |

## Before the fix

At commit c1f80b0 two cells were drawn with that commit's command and run through `signoff run --only drc,lvs` in a worktree of that commit.

| command | result |
|---|---|
| `python3 -m phetile.array DABBAD/DBAABD --nf 1 --w 0.42 --l 0.35 --ring` | 6 npc.2 violations in the KLayout deck, between the NPC of neighbouring gate contacts |
| `python3 -m phetile.array DABBAD/DBAABD` (then without a ring) | 30 LU.2 violations in Magic, and LVS found the bodies on an untied substrate |

## Reach of the ring (LU.2)

The compiler's own LU.2 limit was lifted in a probe script, which drew `DABBAD/DBAABD/DABBAD/DBAABD` with eight 0.35 um fingers at several widths and ran `signoff run --only drc,lvs` on them, at commit 412855e. The distance is that of the diffusion farthest inside the ring's inner edge, as `phetile.array.ring_distance` gives it.

| W (um) | distance (um) | Magic LU.2 |
|---|---|---|
| 24.0 | 13.55 | clean |
| 28.0 | 14.55 | clean |
| 28.8 | 14.75 | clean |
| 29.2 | 14.85 | 17 violations |
| 29.6 | 14.95 | 34 violations |

```
from phetile import array

array.LATCHUP_REACH = 10 ** 9
for w in (24000, 28000, 28800, 29200, 29600):
    name = f"lu_{w}"
    cell = array.Array("DABBAD/DBAABD/DABBAD/DBAABD", w=w, l=350, nf=8, name=name).build()
    cell.write_views("build/probe", "probe")
```

Magic's reach from the inner edge therefore lies between 14.75 and 14.85 um, which agrees with its 14.915 um grown from contacts 0.12 um inside the edge. The compiler refuses anything past 14.5 um, so the 28 um case above is refused by the command.

At commit eb32af0 the compiler measures the reach from the source and drain regions only, since Magic's rule leaves the channel out. A second probe script, again with the limit lifted, drew four cells and ran `signoff run --only drc,lvs` on them. All four passed DRC and LVS.

| cell | drawn with | distance (um) | command |
|---|---|---|---|
| `reach_27800` | `DABBAD/DBAABD/DABBAD/DBAABD`, nf 8, W 27.8, L 0.35 | 14.50 | accepted |
| `long_gate` | `ABA/BAB`, nf 1, W 28, L 9 | 13.46 | accepted (refused at 17.64 um before eb32af0, when the channel counted) |
| `long_gate_far` | `ABA/BAB`, nf 1, W 30, L 9 | 13.46 | accepted |
| `mirror_nets` | `DABBAD/DBAABD`, B's gate on A's drain `da`, sources on `vss` | 2.95 | accepted (a `KeyError` before eb32af0) |

## Junctions of the input pair

Summed by net by `tests/test_junctions.py` at commit 412855e, from the netlist that `make` writes and from `build/extracted/input_pair.spice`, which `signoff extract signoff/double_tail_comparator.toml input_pair` writes.

| net | area, netlist (um2) | area, extracted (um2) | perimeter, netlist (um) | perimeter, extracted (um) |
|---|---|---|---|---|
| `dip` | 0.84 | 0.84 | 8.24 | 8.24 |
| `din` | 0.84 | 0.84 | 8.24 | 8.24 |
| `tail` | 2.13 | 2.13 | 20.68 | 20.68 |
| `vss` | 2.58 | 3.87 | 24.88 | 37.32 |

Before this change the netlist gave `dip` 2.24 um of perimeter, without its eight gate edges of 0.75 um. The `vss` sums differ because of how Magic splits the shorted dummies. It gives the whole 2.58 um2 of `vss` diffusion to the source of one dummy, and then gives each dummy's drain regions to its drain again, 1.29 um2 in all. The drawn dummies hold 2.58 um2 (four units of 0.86 by 0.75 um), which is the netlist's figure. LVS drops the dummies as shorted devices, and the test leaves `vss` out.
