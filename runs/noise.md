<!-- written by python3 -m phetile.studies.noise probit --out runs/noise.md; edit the generator, not this file -->

# Input-referred noise of the double-tail comparator

The figure is the input-referred noise sigma of the comparator's `noise` bench (`phetile.noise`), at 0 V differential input and a common mode of VDD/2. The bench puts a white noise source in series with the gate of every device of the input pair, the tails, the latch and the release devices, each sized from the device's own drain noise and gm at its bias, and puts a random kT/C charge on `dip` and `din` as the reset switches open. Its noise comes from generators of fixed seeds, so a run repeats exactly. The standard deviation of v(latp) - v(latn) at the read instant over 51 cycles, divided by the latch's gain at that instant, is the figure. The row `noise_sigma` allows 1 mV at every corner and at both supplies. The schematic is `build/double_tail_comparator/double_tail_comparator.spice` and the extraction is the one the last sign-off wrote (`build/signoff/double_tail_comparator/netlists/double_tail_comparator.spice`).

## Result

| corner | VDD (V) | temperature (C) | schematic (mV) | 95 % interval (mV) | extraction (mV) | 95 % interval (mV) | status |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.436 | 0.36 to 0.54 | 0.372 | 0.31 to 0.46 | met |
| ss_cold | 1.2 | -40 | 0.294 | 0.25 to 0.37 | 0.372 | 0.31 to 0.46 | met |
| ss_hot | 1.2 | 125 | 0.557 | 0.47 to 0.69 | 0.602 | 0.50 to 0.75 | met |
| ff_hot | 1.2 | 125 | 0.543 | 0.45 to 0.68 | 0.542 | 0.45 to 0.67 | met |
| tt | 1 | 27 | 0.509 | 0.43 to 0.63 | 0.476 | 0.40 to 0.59 | met |
| ss_cold | 1 | -40 | failed | - | failed | - | failed (schematic, extraction) |
| ss_hot | 1 | 125 | 0.642 | 0.54 to 0.80 | 0.599 | 0.50 to 0.74 | met |
| ff_hot | 1 | 125 | 0.557 | 0.47 to 0.69 | 0.633 | 0.53 to 0.79 | met |

On the extraction the row is met at 7 of the 8 corners and supplies, and the largest figure is 0.633 mV (ff_hot, 1 V). The bench gave no figure on the extraction at ss_cold and 1 V, so the row is not met there either (see the bench detail). On the schematic the row is met at 7 of the 8 corners and supplies, and the largest figure is 0.642 mV (ss_hot, 1 V). The bench gave no figure on the schematic at ss_cold and 1 V, so the row is not met there either (see the bench detail). Each interval follows from the chi-square distribution of the sample standard deviation, and the gain is taken as exact. Every run draws its noise from the bench's generators with seed 1, so the corners share their draws and their errors are not independent.

## Bench detail

The balancing input is the differential input at which the latch is still balanced at its regeneration point, and the sources are sized on that run. The gain of v(latp) - v(latn) comes from two runs at plus and minus 0.2 mV, and the read instant, counted from the clock edge, is where that gain first reaches 50. The noise run repeats evaluations of the given period, each ended soon after the read instant, and the spread is the standard deviation of v(latp) - v(latn) at the read instant. C is the capacitance of the node, read from the step that 1 fC leaves on it, and kT/C is the rms voltage that the reset switch leaves there.

| netlist | corner | VDD (V) | balancing input (uV) | evaluation start (ns) | read instant (ns) | gain | noise period (ns) | spread (mV) | C dip (fF) | kT/C dip (mV) | C din (fF) | kT/C din (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1.2 | +0 | 0.209 | 0.593 | 51.4 | 6.50 | 22.42 | 9.84 | 0.649 | 9.84 | 0.649 | 21 |
| schematic | ss_cold | 1.2 | +0 | 0.274 | 0.868 | 51.9 | 6.50 | 15.26 | 10.11 | 0.564 | 10.11 | 0.564 | 22 |
| schematic | ss_hot | 1.2 | +0 | 0.258 | 0.763 | 50.2 | 6.50 | 27.93 | 10.28 | 0.731 | 10.28 | 0.731 | 22 |
| schematic | ff_hot | 1.2 | +0 | 0.190 | 0.553 | 50.8 | 6.50 | 27.58 | 9.98 | 0.742 | 9.98 | 0.742 | 23 |
| schematic | tt | 1 | +0 | 0.461 | 1.227 | 51.6 | 7.00 | 26.26 | 10.00 | 0.644 | 10.00 | 0.644 | 24 |
| schematic | ss_cold | 1 | failed: XLNP (latch, gm 1.15e-06 S): a source of 20.71 mV rms is over the 10 mV bound | | | | | | | | | | 12 |
| schematic | ss_hot | 1 | +0 | 0.451 | 1.207 | 50.8 | 7.00 | 32.65 | 10.46 | 0.725 | 10.46 | 0.725 | 24 |
| schematic | ff_hot | 1 | +0 | 0.310 | 0.842 | 51.2 | 6.50 | 28.51 | 10.03 | 0.740 | 10.03 | 0.740 | 25 |
| extraction | tt | 1.2 | -7 | 0.219 | 0.787 | 50.3 | 6.50 | 18.73 | 13.92 | 0.546 | 13.91 | 0.546 | 30 |
| extraction | ss_cold | 1.2 | -34 | 0.307 | 1.113 | 50.9 | 7.00 | 18.94 | 14.18 | 0.476 | 14.18 | 0.477 | 31 |
| extraction | ss_hot | 1.2 | +40 | 0.267 | 1.032 | 51.0 | 7.00 | 30.70 | 14.35 | 0.619 | 14.34 | 0.619 | 31 |
| extraction | ff_hot | 1.2 | +80 | 0.198 | 0.742 | 51.4 | 6.50 | 27.81 | 14.08 | 0.625 | 14.07 | 0.625 | 30 |
| extraction | tt | 1 | -81 | 0.487 | 1.502 | 50.1 | 7.50 | 23.87 | 14.08 | 0.542 | 14.08 | 0.543 | 32 |
| extraction | ss_cold | 1 | failed: X14 (latch, gm 2.23e-11 S): a source of 33835.08 mV rms is over the 10 mV bound | | | | | | | | | | 14 |
| extraction | ss_hot | 1 | -92 | 0.470 | 1.568 | 50.0 | 7.50 | 29.96 | 14.55 | 0.615 | 14.54 | 0.615 | 34 |
| extraction | ff_hot | 1 | -66 | 0.323 | 1.098 | 50.7 | 7.00 | 32.08 | 14.09 | 0.625 | 14.08 | 0.625 | 31 |

## Device groups

Each group's figure is the bench's with only that group's noise on (`--groups`). The groups were run on the extraction at tt and 1.2 V and at its worst corner and supply (the largest whole figure), and on the schematic at tt and 1.2 V. For uncorrelated sources the squares add up to the whole square.

### Extraction, tt, 1.2 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.320 | 74 |
| tail | first-stage tail and latch tail | 0.002 | 0 |
| latch | cross-coupled latch | 0.160 | 18 |
| release | devices driven by dip and din | 0.120 | 10 |
| reset | kT/C of dip and din | 0.079 | 4 |
| all five | | 0.372 | 100 |

The squares of the five figures add up to 107 % of the square of the whole figure (0.149 against 0.138 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 26 %.

### Extraction, ff_hot, 1 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.575 | 83 |
| tail | first-stage tail and latch tail | 0.002 | 0 |
| latch | cross-coupled latch | 0.221 | 12 |
| release | devices driven by dip and din | 0.173 | 7 |
| reset | kT/C of dip and din | 0.117 | 3 |
| all five | | 0.633 | 100 |

The squares of the five figures add up to 106 % of the square of the whole figure (0.423 against 0.401 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 27 %.

### Schematic, tt, 1.2 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.368 | 71 |
| tail | first-stage tail and latch tail | 0.000 | 0 |
| latch | cross-coupled latch | 0.160 | 13 |
| release | devices driven by dip and din | 0.102 | 5 |
| reset | kT/C of dip and din | 0.083 | 4 |
| all five | | 0.436 | 100 |

The squares of the five figures add up to 94 % of the square of the whole figure (0.178 against 0.190 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 24 %.

## Probit comparison

Decisions were counted on the schematic at tt and 1.2 V, with the noisy netlist that the bench builds (every group on, kT/C of dip and din included), its kT/C draws one a period apart. Each cycle is a full 10 ns comparison, and its decision is the sign of v(outp) - v(outn) at the end of evaluation, 4.95 ns after the clock edge. The three inputs are the balancing input of the bench (+0 uV) and that input 0.44 mV above and below, where 0.44 mV is the continuous figure rounded to two digits. Every input is split over 4 runs of 40 cycles after one settling cycle, each run with its own noise seed.

| input (mV) | outp high | cycles | fraction |
|---|---|---|---|
| -0.4400 | 30 | 160 | 0.188 |
| +0.0000 | 77 | 160 | 0.481 |
| +0.4400 | 132 | 160 | 0.825 |

| figure | input-referred sigma (mV) | 95 % interval (mV) | mean (mV) |
|---|---|---|---|
| continuous (bench) | 0.436 | 0.365 to 0.542 | |
| probit fit | 0.483 | 0.411 to 0.586 | +0.002 (-0.057 to +0.062) |

The probit fits P(outp high) = Phi((x - mean) / sigma) by maximum likelihood (Fisher scoring on a + b x), and its interval inverts the Wald interval of b. The two intervals overlap, and the probit sigma is 1.11 times the continuous figure. 0 of 480 cycles ended with the outputs less than VDD/2 apart, and their sign was counted as it was. At the trip point 69 of 156 consecutive decisions were equal, against 78 for independent cycles.

The count follows from the probit's Fisher information. One decision at z = (x - mean) / sigma carries phi(z)^2 z^2 / (Phi(z) (1 - Phi(z))) / sigma^2 on sigma, which is 0.439 / sigma^2 at z = 1, and the point at the trip point carries none. With n decisions at each of +s and -s and s equal to sigma, the relative standard error of sigma is 1 / sqrt(2 n 0.439), so 10 % needs n = 114. The 160 cycles an input keep the error under 10 % for a sigma from about 0.40 s to 1.27 s. A simulation of the estimator with numpy (2000 synthetic sets of counts at sigma = s, seed 1) gives a relative spread of 8.6 %.

## Commands

The results and the device groups were made by this command, which runs the bench through `phetile.noise.measure` in its own folder under `build/noise_study` for every netlist, corner, supply and group, 4 at a time.

```
python3 -m phetile.studies.noise --out runs/noise.md
```

A run of the bench with every group on took 21 to 25 s of CPU on the schematic (mean 23 s) and 30 to 34 s of CPU on the extraction (mean 31 s). Sign-off runs the bench on the extraction at 8 corners and supplies, which comes to about 250 s of CPU at that mean. A run with one group alone took 17 to 29 s. The CPU time counts ngspice and the Python of the run, from `getrusage`.

The probit comparison was made by this command.

```
python3 -m phetile.studies.noise probit --out runs/noise.md
```

Its bench run took 22 s of CPU, and its 12 decision runs took 171 s together (0.35 s a simulated cycle).
