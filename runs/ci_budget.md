# CI budget

Measured on commit 7762d9e, in a fresh clone beside a copy of the shared folder, with an empty HOME, each step of `.ci/run` timed alone with `/usr/bin/time` on a machine of 8 cores. Times are in seconds.

| step | command | wall | CPU (user + sys) |
|---|---|---|---|
| install | `python3 -m pip install -q -e ".[test]"` | 5.1 | 4.9 |
| build | `make` | 0.7 | 0.7 |
| pytest | `python3 -m pytest -q tests` (82 tests) | 6.1 | 6.1 |
| comparator sign-off | `signoff run signoff/double_tail_comparator.toml` | 5.3 | 8.8 |
| preamp sign-off | `signoff run signoff/offset_preamp.toml` | 1.0 | 1.7 |
| whole | `bash .ci/run` (timed as one, in a clone without the shared folder) | 25.7 | 29.3 |

The comparator's sign-off used more CPU than wall time (8.8 s against 5.3 s), so it ran part of its work on more than one core. At this stage it runs DRC, LVS and extraction on two small cells (`input_pair` and the compiler case `array_dabbad`) and no bench, since no bench is built. The budget of the whole gate, with benches, Monte Carlo and faults, is not measured yet and stays on the pending list as `review1:5`.

At commit e4f7f44, which adds the centroid check and its planted fault, `bash .ci/run` in a fresh clone with an empty HOME took 53.6 s of wall time and 56.9 s of CPU (user + sys), timed as one with `time`, with 129 pytest tests. Its comparator sign-off reported 3 s for the `faults` check. The centroid check of `input_pair`, timed alone with `time`, took 0.6 s. The other steps were not timed alone on that run.

At commit 791f6d7, which adds the compiler's eight size cases to sign-off and the junction comparison with `signoff extract`, `bash .ci/run` in a fresh clone with an empty HOME took 56.7 s of wall time and 70.6 s of CPU (user + sys), timed as one with `time`, with 180 pytest tests taking 20.8 s. Its comparator sign-off reported 7 s for DRC and 2 s each for LVS and extraction over nine cells, and 5 s for the `faults` check. The other steps were not timed alone on that run.

At commit 236d7d6, which adds the comparator's schematic, the decision and energy benches and the sizing study's tests, `bash .ci/run` in a fresh clone with an empty HOME took 125.9 s of wall time and 327.5 s of CPU (user + sys), timed as one with `time`, with 226 pytest tests taking 81.3 s. The pytest suite now runs ngspice, and its largest test is a 40-sample Monte Carlo of the pair's offset, spread over the machine's cores. The comparator sign-off reported 4 s for `spec`, which runs the two benches on the schematic at the four corners. The other steps were not timed alone on that run.

At commit eef0b0e, which adds the second sizing attempt with its reset check and the bias and leakage studies, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 90.4 s of wall time and 201.2 s of CPU (user + sys), timed as one with `time`, with 261 pytest tests taking 65.7 s. The comparator sign-off reported 3 s for `spec` and 5 s for `faults`. The other steps were not timed alone on that run.

At commit 638f4b9, which adds the pMOS unit, the two pMOS size cases, the four row cells and the trip point study, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 102.9 s of wall time and 209.8 s of CPU (user + sys), timed as one with `/usr/bin/time`, with 322 pytest tests taking 74.0 s. The comparator sign-off reported 6 s for DRC, 2 s each for LVS and extraction over fifteen cells, 2 s for `spec` and 7 s for `faults`. The other steps were not timed alone on that run.

The offset and yield benches were timed alone on the schematic with `/usr/bin/time signoff sim signoff/double_tail_comparator.toml BENCH --corner C --at vdd=V --samples 40 -j 2`, at the tree that adds them. The user and system time over 40 samples, divided by 40, was 1.09 s a sample for the offset search at tt and 1.2 V, 1.58 s at ss_cold and 1.0 V and 1.03 s at ff_hot and 1.0 V (where 12 samples end early at a failed step), and 1.36 s a sample for the yield bench at ss_cold and ss_hot and 1.0 V. The bench's limit of 10 s a sample applies to the extracted netlist, which is not drawn yet.

At commit 2a24a0b, which adds the offset and yield benches to sign-off with 40 samples each and the half-width fault, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 184.0 s of wall time and 627.4 s of CPU (user + sys), timed as one with `/usr/bin/time`, with 362 pytest tests taking 101.6 s. The comparator sign-off reported 48 s for `spec`, which now runs 200 offset searches and 80 yield runs, and 17 s for `faults`. The other steps were not timed alone on that run.

At commit 9c5cb48, which lays the comparator out and runs every bench on its extracted netlist, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 231.4 s of wall time and 872.0 s of CPU (user + sys), timed as one with `/usr/bin/time`, with 387 pytest tests taking 108.2 s. The comparator sign-off reported 73 s for `spec` and 29 s for `faults`, where the half-width fault now runs its 40 offset samples on the extracted netlist. The other steps were not timed alone on that run.

At commit a50465d, which adds the guard-ring and symmetry checks and the guard-ring and tail-switch faults, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 230.3 s of wall time and 844.9 s of CPU (user + sys), timed as one with `/usr/bin/time`, with 406 pytest tests taking 101.2 s. The comparator sign-off reported 70 s for `spec` and 43 s for `faults`, which now plants four faults. The other steps were not timed alone on that run.

At commit d7b22cb, which holds the offset rows at all four corners and both supplies (320 offset searches of 40 samples each, and 80 yield runs) and counts the clock pin in the energy figure, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 329.9 s of wall time and 1298.0 s of CPU (user + sys), timed as one with `/usr/bin/time`, with 518 pytest tests taking 134.7 s. The comparator sign-off reported 128 s for `spec` and 46 s for `faults`. Two noise runs of another worker shared the machine during that run. `make signoff` alone, in the working checkout at the same tree with nothing else running, took 142.8 s of wall time and 862.2 s of CPU, with 99 s for `spec` and 39 s for `faults`.

At commit ea3a79c, which adds the noise bench to sign-off at all four corners and both supplies on the extracted netlist, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 420.0 s of wall time and 1903.4 s of CPU (user + sys), timed as one with the shell's `time`, with 599 pytest tests and one expected failure taking 160.6 s. The comparator sign-off reported 195 s for `spec` and 48 s for `faults`. A noise run took 43 to 99 s of CPU on the extraction in `make noise` (runs/noise.md), about 580 s for the eight corners and supplies, and the run at ss_cold and 1.0 V, which gives no figure, took 75 s before it failed. Short sizing runs of the same session shared the machine for about two minutes of that run.

At commit e9252b2, which makes the third sizing attempt's point the default schematic, adds its netlist to `[[rebuilt]]` and lets the noise bench put a channel source on a switch in deep triode, `bash .ci/run` in a fresh clone beside a copy of the shared folder, with an empty HOME, took 403.4 s of wall time and 1707.6 s of CPU (user + sys), timed as one with the shell's `time`, with 645 pytest tests and one expected failure taking 165.5 s. The comparator sign-off reported 167 s for `spec` and 49 s for `faults`. Sign-off still measures the layout of the second attempt's point, and the figures of its failed rows and its eight noise figures were the same as in the run at ea3a79c. Nothing else ran on the machine during that run.

At commit 83f0de6, which draws the comparator at the third attempt's point with the input pair in facing rows and a core drawn device by device, adds five facing size cases to sign-off and the wiring check after it, `bash .ci/run` in a fresh clone with an empty HOME, without a copy of the shared folder, took 452.3 s of wall time and 1789 s of CPU (user + sys), timed as one with the shell's `time`, with 689 pytest tests and one expected failure taking 207.1 s. The comparator sign-off reported 171 s for `spec` and 51 s for `faults`. Nothing else ran on the machine during that run.

At commit 1285ca4, which redraws the core and the facing rows to cut their wiring, adds the offset budget on the extraction outside CI and the fixes of the redraw's review, `bash .ci/run` in a fresh clone with an empty HOME, without a copy of the shared folder, took 455.6 s of wall time and 1786 s of CPU (user + sys), timed as one with the shell's `time`, with 741 pytest tests and one expected failure taking 205.8 s. The comparator sign-off reported 169 s for `spec` and 57 s for `faults`. Nothing else ran on the machine during that run.

At commit 1c974b3, which repairs the comparator's reset after a full-scale input and adds the recovery deck with its four rows, and where the locked offset rows name the four corners that the project's own two rows held before (so the gate still runs 320 offset searches), `bash .ci/run` in a fresh clone with an empty HOME, without a copy of the shared folder, took 353.7 s of wall time and 1297 s of CPU (user + sys), timed as one with the shell's `time`, with 751 pytest tests and one expected failure taking 178.6 s. The comparator sign-off reported 120 s for `spec` and 38 s for `faults`. Nothing else ran on the machine during that run.
