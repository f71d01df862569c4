# Compiler case DABBAD/DBAABD, DRC without a ring

The array without its ring (`--bare`) is not a sign-off cell, because its nMOS body has no tap and LVS cannot tie it to `vss`. It was checked once in the PDK's KLayout deck, at commit 412855e:

```
python3 -m phetile.array DABBAD/DBAABD --bare --out /tmp/bare
klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
    -rd input=/tmp/bare/array.gds -rd report=/tmp/bare/drc.xml -rd feol=1 -rd beol=1 -rd offgrid=1
```

The report lists 236 rule categories and no violation. That deck has no latch-up rule. Magic's full rules flag LU.2 on the same array, 30 times at commit c1f80b0 (`runs/array_sizes.md`), so the command draws the ring unless `--bare` is given. With its ring the array is the sign-off cell `array_dabbad`, which `signoff run signoff/double_tail_comparator.toml` holds to the KLayout deck, Magic's full rules and LVS on every CI run.
