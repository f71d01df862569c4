<!-- written by python3 -m phetile.studies.noise probit --out runs/noise.md; edit the generator, not this file -->

# Input-referred noise of the double-tail comparator

The figure is the input-referred noise sigma of the comparator's `noise` bench (`phetile.noise`), at 0 V differential input and a common mode of VDD/2. The bench puts a white noise source in series with the gate of every device of the input pair, the tails, the latch and the release devices, each sized from the device's own drain noise and gm at its bias, and puts a random kT/C charge on `dip` and `din` as the reset switches open. Its noise comes from generators of fixed seeds, so a run repeats exactly. The standard deviation of v(latp) - v(latn) at the read instant over 51 cycles, divided by the latch's gain at that instant, is the figure. The row `noise_sigma` allows 1 mV at every corner and at both supplies. The schematic is `build/double_tail_comparator/double_tail_comparator.spice` and the extraction is the one the last sign-off wrote (`build/signoff/double_tail_comparator/netlists/double_tail_comparator.spice`).

## Result

| corner | VDD (V) | temperature (C) | schematic (mV) | 95 % interval (mV) | extraction (mV) | 95 % interval (mV) | status |
|---|---|---|---|---|---|---|---|
| tt | 1.2 | 27 | 0.446 | 0.37 to 0.55 | 0.473 | 0.40 to 0.59 | met |
| ss_cold | 1.2 | -40 | 0.298 | 0.25 to 0.37 | 0.327 | 0.27 to 0.41 | met |
| ss_hot | 1.2 | 125 | 0.569 | 0.48 to 0.71 | 0.564 | 0.47 to 0.70 | met |
| ff_hot | 1.2 | 125 | 0.545 | 0.46 to 0.68 | 0.601 | 0.50 to 0.75 | met |
| tt | 1 | 27 | 0.523 | 0.44 to 0.65 | 0.481 | 0.40 to 0.60 | met |
| ss_cold | 1 | -40 | failed | - | failed | - | failed (schematic, extraction) |
| ss_hot | 1 | 125 | 0.652 | 0.55 to 0.81 | 0.676 | 0.57 to 0.84 | met |
| ff_hot | 1 | 125 | 0.566 | 0.47 to 0.70 | 0.554 | 0.46 to 0.69 | met |

On the extraction the row is met at 7 of the 8 corners and supplies, and the largest figure is 0.676 mV (ss_hot, 1 V). The bench gave no figure on the extraction at ss_cold and 1 V, so the row is not met there either (see the bench detail). On the schematic the row is met at 7 of the 8 corners and supplies, and the largest figure is 0.652 mV (ss_hot, 1 V). The bench gave no figure on the schematic at ss_cold and 1 V, so the row is not met there either (see the bench detail). Each interval follows from the chi-square distribution of the sample standard deviation, and the gain is taken as exact. Every run draws its noise from the bench's generators with seed 1, so the corners share their draws and their errors are not independent.

## Bench detail

The balancing input is the differential input at which the latch is still balanced at its regeneration point, and the sources are sized on that run. The gain of v(latp) - v(latn) comes from two runs at plus and minus 0.2 mV, and the read instant, counted from the clock edge, is where that gain first reaches 50. The noise run repeats evaluations of the given period, each ended soon after the read instant, and the spread is the standard deviation of v(latp) - v(latn) at the read instant. C is the capacitance of the node, read from the step that 1 fC leaves on it, and kT/C is the rms voltage that the reset switch leaves there.

| netlist | corner | VDD (V) | balancing input (uV) | evaluation start (ns) | read instant (ns) | gain | noise period (ns) | spread (mV) | C dip (fF) | kT/C dip (mV) | C din (fF) | kT/C din (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1.2 | +0 | 0.199 | 0.582 | 51.1 | 6.50 | 22.80 | 9.73 | 0.653 | 9.73 | 0.653 | 26 |
| schematic | ss_cold | 1.2 | +0 | 0.260 | 0.853 | 52.2 | 6.50 | 15.57 | 10.01 | 0.567 | 10.01 | 0.567 | 27 |
| schematic | ss_hot | 1.2 | +0 | 0.245 | 0.752 | 50.4 | 6.50 | 28.67 | 10.15 | 0.736 | 10.15 | 0.736 | 24 |
| schematic | ff_hot | 1.2 | +0 | 0.182 | 0.558 | 51.9 | 6.50 | 28.30 | 9.72 | 0.752 | 9.72 | 0.752 | 28 |
| schematic | tt | 1 | +0 | 0.429 | 1.192 | 50.4 | 7.00 | 26.40 | 9.90 | 0.647 | 9.90 | 0.647 | 31 |
| schematic | ss_cold | 1 | failed: XLNP (latch, gm 5.73e-07 S): a source of 29.36 mV rms is over the 10 mV bound | | | | | | | | | | 15 |
| schematic | ss_hot | 1 | +3 | 0.420 | 1.172 | 50.0 | 7.00 | 32.64 | 10.35 | 0.729 | 10.35 | 0.729 | 29 |
| schematic | ff_hot | 1 | +0 | 0.297 | 0.833 | 51.3 | 6.50 | 29.04 | 9.82 | 0.748 | 9.82 | 0.748 | 29 |
| extraction | tt | 1.2 | +10 | 0.208 | 0.783 | 50.9 | 6.50 | 24.06 | 13.71 | 0.550 | 13.71 | 0.550 | 44 |
| extraction | ss_cold | 1.2 | -32 | 0.291 | 1.093 | 50.7 | 7.00 | 16.62 | 13.98 | 0.480 | 13.98 | 0.480 | 48 |
| extraction | ss_hot | 1.2 | +74 | 0.253 | 1.032 | 51.0 | 7.00 | 28.78 | 14.13 | 0.624 | 14.13 | 0.624 | 43 |
| extraction | ff_hot | 1.2 | +123 | 0.189 | 0.757 | 51.1 | 6.50 | 30.71 | 13.69 | 0.634 | 13.68 | 0.634 | 38 |
| extraction | tt | 1 | -82 | 0.454 | 1.472 | 51.0 | 7.00 | 24.53 | 13.88 | 0.546 | 13.88 | 0.546 | 47 |
| extraction | ss_cold | 1 | failed: X19 (latch, gm 1.51e-10 S): a source of 4459.14 mV rms is over the 10 mV bound | | | | | | | | | | 24 |
| extraction | ss_hot | 1 | -159 | 0.434 | 1.542 | 50.6 | 7.50 | 34.19 | 14.33 | 0.619 | 14.24 | 0.621 | 46 |
| extraction | ff_hot | 1 | -48 | 0.307 | 1.098 | 50.7 | 7.00 | 28.08 | 13.82 | 0.631 | 13.82 | 0.631 | 44 |

## Device groups

Each group's figure is the bench's with only that group's noise on (`--groups`). The groups were run on the extraction at tt and 1.2 V and at its worst corner and supply (the largest whole figure), and on the schematic at tt and 1.2 V. For uncorrelated sources the squares add up to the whole square.

### Extraction, tt, 1.2 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.419 | 78 |
| tail | first-stage tail and latch tail | 0.002 | 0 |
| latch | cross-coupled latch | 0.146 | 9 |
| release | devices driven by dip and din | 0.131 | 8 |
| reset | kT/C of dip and din | 0.081 | 3 |
| all five | | 0.473 | 100 |

The squares of the five figures add up to 99 % of the square of the whole figure (0.221 against 0.224 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 25 %.

### Extraction, ss_hot, 1 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.456 | 45 |
| tail | first-stage tail and latch tail | 0.003 | 0 |
| latch | cross-coupled latch | 0.272 | 16 |
| release | devices driven by dip and din | 0.203 | 9 |
| reset | kT/C of dip and din | 0.149 | 5 |
| all five | | 0.676 | 100 |

The squares of the five figures add up to 76 % of the square of the whole figure (0.345 against 0.457 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 18 %.

### Schematic, tt, 1.2 V

| group | devices | alone (mV) | square over the whole square (%) |
|---|---|---|---|
| pair | input pair | 0.373 | 70 |
| tail | first-stage tail and latch tail | 0.000 | 0 |
| latch | cross-coupled latch | 0.165 | 14 |
| release | devices driven by dip and din | 0.109 | 6 |
| reset | kT/C of dip and din | 0.086 | 4 |
| all five | | 0.446 | 100 |

The squares of the five figures add up to 93 % of the square of the whole figure (0.186 against 0.199 mV²). With 51 cycles a figure, and every figure taken as independent, that ratio has a standard error of about 24 %.

## Probit comparison

Decisions were counted on the schematic at tt and 1.2 V, with the noisy netlist that the bench builds (every group on, kT/C of dip and din included), its kT/C draws one a period apart. Each cycle is a full 10 ns comparison, and its decision is the sign of v(outp) - v(outn) at the end of evaluation, 4.95 ns after the clock edge. The three inputs are the balancing input of the bench (+0 uV) and that input 0.45 mV above and below, where 0.45 mV is the continuous figure rounded to two digits. Every input is split over 4 runs of 40 cycles after one settling cycle, each run with its own noise seed.

| input (mV) | outp high | cycles | fraction |
|---|---|---|---|
| -0.4500 | 31 | 160 | 0.194 |
| +0.0000 | 79 | 160 | 0.494 |
| +0.4500 | 132 | 160 | 0.825 |

| figure | input-referred sigma (mV) | 95 % interval (mV) | mean (mV) |
|---|---|---|---|
| continuous (bench) | 0.446 | 0.373 to 0.555 | |
| probit fit | 0.501 | 0.425 to 0.609 | -0.007 (-0.069 to +0.054) |

The probit fits P(outp high) = Phi((x - mean) / sigma) by maximum likelihood (Fisher scoring on a + b x), and its interval inverts the Wald interval of b. The two intervals overlap, and the probit sigma is 1.12 times the continuous figure. 0 of 480 cycles ended with the outputs less than VDD/2 apart, and their sign was counted as it was. At the trip point 67 of 156 consecutive decisions were equal, against 78 for independent cycles.

The count follows from the probit's Fisher information. One decision at z = (x - mean) / sigma carries phi(z)^2 z^2 / (Phi(z) (1 - Phi(z))) / sigma^2 on sigma, which is 0.439 / sigma^2 at z = 1, and the point at the trip point carries none. With n decisions at each of +s and -s and s equal to sigma, the relative standard error of sigma is 1 / sqrt(2 n 0.439), so 10 % needs n = 114. The 160 cycles an input keep the error under 10 % for a sigma from about 0.40 s to 1.27 s. A simulation of the estimator with numpy (2000 synthetic sets of counts at sigma = s, seed 1) gives a relative spread of 8.6 %.

## Commands

The results and the device groups were made by this command, which runs the bench through `phetile.noise.measure` in its own folder under `build/noise_study` for every netlist, corner, supply and group, 4 at a time.

```
python3 -m phetile.studies.noise --out runs/noise.md
```

A run of the bench with every group on took 24 to 31 s of CPU on the schematic (mean 28 s) and 38 to 48 s of CPU on the extraction (mean 44 s). Sign-off runs the bench on the extraction at 8 corners and supplies, which comes to about 354 s of CPU at that mean. A run with one group alone took 20 to 47 s. The CPU time counts ngspice and the Python of the run, from `getrusage`.

The probit comparison was made by this command.

```
python3 -m phetile.studies.noise probit --out runs/noise.md
```

Its bench run took 25 s of CPU, and its 12 decision runs took 210 s together (0.43 s a simulated cycle).
