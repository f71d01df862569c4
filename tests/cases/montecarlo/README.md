Trimmed copies of `signoff sim` runs on the comparator's schematic, read by `tests/test_montecarlo.py`.

`complete/` was copied from `signoff sim signoff/double_tail_comparator.toml offset --corner tt,ff_hot --at vdd=1.0 --samples 3 -j 3` and `signoff sim signoff/double_tail_comparator.toml yield --corner ss_hot --at vdd=1.0 --samples 3 -j 3`, in which every run holds. `failed/` was copied from `signoff sim signoff/double_tail_comparator.toml offset --corner ff_hot --at vdd=1.2 --samples 3 -j 3`, in which seeds 1 and 3 failed, so its values.csv holds no figures. Each `run.log` keeps its lines after the last blank line, each `run.sp` its title and seed lines, and each `values.csv` is whole.
