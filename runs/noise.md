<!-- written by python3 -m phetile.studies.noise report --out runs/noise.md; edit the generator, not this file -->

# Input-referred noise of the double-tail comparator

The figure is the input-referred noise sigma of the comparator's `noise` bench (`phetile.noise`), at 0 V differential input and a common mode of VDD/2. The bench puts a white noise source in series with the gate of every device of the input pair, the tails, the latch and the release devices, each sized from the device's own drain noise and gm at its bias, and puts a random kT/C charge on `dip` and `din` as the reset switches open. Its noise comes from generators of fixed seeds, so a run repeats exactly. The standard deviation of v(latp) - v(latn) at the read instant over 51 cycles, divided by the latch's gain at that instant, is the figure. The row `noise_sigma` allows 1 mV at every corner and at both supplies. The schematic is `build/double_tail_comparator/double_tail_comparator.spice` and the extraction is the one the last sign-off wrote (`build/signoff/double_tail_comparator/netlists/double_tail_comparator.spice`).

## Result

| corner | VDD (V) | temperature (C) | schematic (mV) | 95 % interval (mV) | extraction (mV) | 95 % interval (mV) | status |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.616 | 0.52 to 0.77 | 0.501 | 0.42 to 0.62 | met |
| ss_cold | 1.2 | -40 | 0.636 | 0.53 to 0.79 | 0.430 | 0.36 to 0.53 | met |
| ss_hot | 1.2 | 125 | 0.908 | 0.76 to 1.13 | 0.700 | 0.59 to 0.87 | met |
| ff_hot | 1.2 | 125 | 0.770 | 0.64 to 0.96 | 0.626 | 0.52 to 0.78 | met |
| tt | 1 | 27 | 1.121 | 0.94 to 1.39 | 0.743 | 0.62 to 0.92 | missed (schematic) |
| ss_cold | 1 | -40 | failed | - | failed | - | failed (schematic, extraction) |
| ss_hot | 1 | 125 | 1.246 | 1.04 to 1.55 | 0.682 | 0.57 to 0.85 | missed (schematic) |
| ff_hot | 1 | 125 | 1.032 | 0.86 to 1.28 | 0.704 | 0.59 to 0.88 | missed (schematic) |

On the extraction the row is met at 7 of the 8 corners and supplies, and the largest figure is 0.743 mV (tt, 1 V). The bench gave no figure on the extraction at ss_cold and 1 V, so the row is not met there either (see the bench detail). On the schematic the row is met at 4 of the 8 corners and supplies, and the largest figure is 1.246 mV (ss_hot, 1 V). It is missed at tt and 1 V (1.121 mV), ss_hot and 1 V (1.246 mV), ff_hot and 1 V (1.032 mV). The bench gave no figure on the schematic at ss_cold and 1 V, so the row is not met there either (see the bench detail). The 95 % interval holds the limit at tt and 1 V on the schematic, ss_hot and 1.2 V on the schematic, ff_hot and 1 V on the schematic, so the figure there lies within its statistical error of the limit. Each interval follows from the chi-square distribution of the sample standard deviation, and the gain is taken as exact. Every run draws its noise from the bench's generators with seed 1, so the corners share their draws and their errors are not independent.

## Bench detail

The balancing input is the differential input at which the latch is still balanced at its regeneration point, and the sources are sized on that run. The gain of v(latp) - v(latn) comes from two runs at plus and minus 0.2 mV, and the read instant, counted from the clock edge, is where that gain first reaches 50. The noise run repeats evaluations of the given period, each ended soon after the read instant, and the spread is the standard deviation of v(latp) - v(latn) at the read instant. C is the capacitance of the node, read from the step that 1 fC leaves on it, and kT/C is the rms voltage that the reset switch leaves there.

| netlist | corner | VDD (V) | balancing input (uV) | evaluation start (ns) | read instant (ns) | gain | noise period (ns) | spread (mV) | C dip (fF) | kT/C dip (mV) | C din (fF) | kT/C din (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1.2 | +0 | 0.401 | 0.903 | 50.4 | 6.50 | 31.04 | 10.12 | 0.640 | 10.12 | 0.640 | 29 |
| schematic | ss_cold | 1.2 | +0 | 0.423 | 1.177 | 50.8 | 7.00 | 32.33 | 9.64 | 0.578 | 9.64 | 0.578 | 31 |
| schematic | ss_hot | 1.2 | +0 | 0.564 | 1.207 | 51.3 | 7.00 | 46.56 | 10.82 | 0.713 | 10.82 | 0.713 | 28 |
| schematic | ff_hot | 1.2 | +0 | 0.408 | 0.877 | 51.4 | 6.50 | 39.53 | 10.51 | 0.723 | 10.51 | 0.723 | 27 |
| schematic | tt | 1 | +0 | 0.540 | 1.623 | 50.8 | 7.50 | 56.96 | 10.08 | 0.641 | 10.08 | 0.641 | 31 |
| schematic | ss_cold | 1 | failed: the latch was not balanced at its regeneration point within 24 runs; in 24 of them it did not reach that point within the 19.95 ns evaluation | | | | | | | | | | 52 |
| schematic | ss_hot | 1 | +0 | 0.740 | 1.778 | 50.5 | 7.50 | 62.98 | 10.88 | 0.711 | 10.88 | 0.711 | 29 |
| schematic | ff_hot | 1 | +0 | 0.516 | 1.247 | 50.7 | 7.00 | 52.33 | 10.66 | 0.718 | 10.66 | 0.718 | 27 |
| extraction | tt | 1.2 | -345 | 0.694 | 1.577 | 50.2 | 7.50 | 25.18 | 21.81 | 0.436 | 21.90 | 0.435 | 73 |
| extraction | ss_cold | 1.2 | -151 | 0.785 | 2.152 | 50.1 | 8.00 | 21.53 | 21.05 | 0.391 | 21.14 | 0.390 | 99 |
| extraction | ss_hot | 1.2 | -494 | 0.957 | 2.088 | 50.5 | 8.00 | 35.34 | 22.15 | 0.498 | 22.26 | 0.497 | 64 |
| extraction | ff_hot | 1.2 | -615 | 0.673 | 1.483 | 50.0 | 7.00 | 31.33 | 21.83 | 0.502 | 21.91 | 0.501 | 43 |
| extraction | tt | 1 | -199 | 0.962 | 2.808 | 50.3 | 8.50 | 37.40 | 21.60 | 0.438 | 21.60 | 0.438 | 89 |
| extraction | ss_cold | 1 | failed: the latch was not balanced at its regeneration point within 24 runs; in 11 of them it did not reach that point within the 19.95 ns evaluation | | | | | | | | | | 75 |
| extraction | ss_hot | 1 | -847 | 1.281 | 3.083 | 50.2 | 9.00 | 34.23 | 23.11 | 0.488 | 22.22 | 0.497 | 72 |
| extraction | ff_hot | 1 | -398 | 0.856 | 2.117 | 50.3 | 8.00 | 35.45 | 21.91 | 0.501 | 22.00 | 0.500 | 68 |

## Device groups

Each group's figure is the bench's with only that group's noise on (`--groups`). The groups were run on the extraction at tt and 1.2 V and at its worst corner and supply (the largest whole figure), and on the schematic at tt and 1.2 V. For uncorrelated sources the squares add up to the whole square.

### Extraction, tt, 1.2 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.436 | 76 |
| tail | first-stage tail and latch tail | 0.001 | 0 |
| latch | cross-coupled latch | 0.202 | 16 |
| release | devices driven by dip and din | 0.127 | 6 |
| reset | kT/C of dip and din | 0.076 | 2 |
| all five | | 0.501 | 100 |

The squares of the five figures add up to 100 % of the square of the whole figure (0.253 against 0.251 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 25 %.

### Extraction, tt, 1 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.707 | 91 |
| tail | first-stage tail and latch tail | 0.001 | 0 |
| latch | cross-coupled latch | 0.203 | 7 |
| release | devices driven by dip and din | 0.133 | 3 |
| reset | kT/C of dip and din | 0.109 | 2 |
| all five | | 0.743 | 100 |

The squares of the five figures add up to 103 % of the square of the whole figure (0.570 against 0.552 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 28 %.

### Schematic, tt, 1.2 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.618 | 101 |
| tail | first-stage tail and latch tail | 0.000 | 0 |
| latch | cross-coupled latch | 0.213 | 12 |
| release | devices driven by dip and din | 0.128 | 4 |
| reset | kT/C of dip and din | 0.086 | 2 |
| all five | | 0.616 | 100 |

The squares of the five figures add up to 119 % of the square of the whole figure (0.452 against 0.379 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 31 %.

## Probit comparison

Decisions were counted on the schematic at tt and 1.2 V, with the noisy netlist that the bench builds (every group on, kT/C of dip and din included), its kT/C draws one a period apart. Each cycle is a full 10 ns comparison, and its decision is the sign of v(outp) - v(outn) at the end of evaluation, 4.95 ns after the clock edge. The three inputs are the balancing input of the bench (+0 uV) and that input 0.62 mV above and below, where 0.62 mV is the continuous figure rounded to two digits. Every input is split over 4 runs of 40 cycles after one settling cycle, each run with its own noise seed.

| input (mV) | outp high | cycles | fraction |
|---|---|---|---|
| -0.6200 | 38 | 160 | 0.237 |
| +0.0000 | 72 | 160 | 0.450 |
| +0.6200 | 131 | 160 | 0.819 |

| figure | input-referred sigma (mV) | 95 % interval (mV) | mean (mV) |
|---|---|---|---|
| continuous (bench) | 0.616 | 0.515 to 0.765 | |
| probit fit | 0.767 | 0.643 to 0.948 | -0.008 (-0.101 to +0.084) |

The probit fits P(outp high) = Phi((x - mean) / sigma) by maximum likelihood (Fisher scoring on a + b x), and its interval inverts the Wald interval of b. The two intervals overlap, and the probit sigma is 1.24 times the continuous figure. 0 of 480 cycles ended with the outputs less than VDD/2 apart, and their sign was counted as it was. At the trip point 74 of 156 consecutive decisions were equal, against 79 for independent cycles.

The count follows from the probit's Fisher information. One decision at z = (x - mean) / sigma carries phi(z)^2 z^2 / (Phi(z) (1 - Phi(z))) / sigma^2 on sigma, which is 0.439 / sigma^2 at z = 1, and the point at the trip point carries none. With n decisions at each of +s and -s and s equal to sigma, the relative standard error of sigma is 1 / sqrt(2 n 0.439), so 10 % needs n = 114. The 160 cycles an input keep the error under 10 % for a sigma from about 0.40 s to 1.27 s. A simulation of the estimator with numpy (2000 synthetic sets of counts at sigma = s, seed 1) gives a relative spread of 8.6 %.

## Commands

The results and the device groups were made by this command, which runs the bench through `phetile.noise.measure` in its own folder under `build/noise_study` for every netlist, corner, supply and group, 7 at a time.

```
python3 -m phetile.studies.noise --workers 7 --out runs/noise.md
```

A run of the bench with every group on took 27 to 31 s of CPU on the schematic (mean 29 s) and 43 to 99 s of CPU on the extraction (mean 73 s). Sign-off runs the bench on the extraction at 8 corners and supplies, which comes to about 580 s of CPU at that mean. A run with one group alone took 19 to 74 s. The CPU time counts ngspice and the Python of the run, from `getrusage`.

The probit comparison was made by this command.

```
python3 -m phetile.studies.noise probit --workers 7 --out runs/noise.md
```

Its bench run took 25 s of CPU, and its 12 decision runs took 217 s together (0.44 s a simulated cycle).
