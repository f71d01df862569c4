<!-- written by python3 -m phetile.montecarlo build/montecarlo; edit the generator, not this file -->

# Monte Carlo of the double-tail comparator

Each sample is one ngspice run of the comparator's extracted netlist from its sign-off layout with the PDK's mismatch models, drawn from the seed that signoff gives the run. The same seeds are drawn at every corner and supply of a testbench. The runs were made by these commands, as rebuilt from their folders:

```
signoff sim signoff/double_tail_comparator.toml offset --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.0,1.2 --samples 500 --out build/montecarlo/offset
signoff sim signoff/double_tail_comparator.toml yield --corner ss_cold,ss_hot --at vdd=1.0 --samples 500 --out build/montecarlo/yield
```

A run that failed fails its row, as signoff judges it, and its figure is left out of the statistics. The status of a group compares its own estimate with the limits below, which signoff applies at every corner and supply of these commands. The figures in values.csv are signoff's own, and they must agree with those from the logs to 1e-06 relative.

## Input offset

The offset of a sample is the centre of the testbench's final bisection bracket (`input_mv`). Sigma is the sample standard deviation, and its interval follows from the chi-square distribution with n - 1 degrees of freedom, where n counts the good samples.

| Row | Statistic | Limit |
|---|---|---|
| offset_sigma_every_corner | sigma | at most 5 mV |
| offset_sigma_nominal_every_corner | sigma | at most 5 mV |
| offset_sigma | sigma | at most 5 mV |
| offset_sigma_nominal | sigma | at most 5 mV |
| offset_mean | mean | at least -5 and at most 5 mV |

| Corner | VDD (V) | Seeds | Samples | Failed | Mean (mV) | Sigma (mV) | Sigma, 95 % interval (mV) | Least (mV) | Greatest (mV) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 1-500 | 500 | 0 | -0.417 | 4.733 | 4.456 to 5.046 | -15.088 (seed 9) | 13.818 (seed 15) | met |
| tt | 1.2 | 1-500 | 500 | 0 | -0.262 | 4.751 | 4.474 to 5.065 | -15.283 (seed 9) | 13.818 (seed 15) | met |
| ss_cold | 1.0 | 1-500 | 500 | 0 | -0.289 | 4.586 | 4.319 to 4.890 | -14.502 (seed 9) | 13.428 (seed 15) | met |
| ss_cold | 1.2 | 1-500 | 500 | 0 | -0.232 | 4.319 | 4.067 to 4.605 | -13.916 (seed 9) | 12.451 (seed 15) | met |
| ss_hot | 1.0 | 1-500 | 500 | 0 | -0.451 | 6.035 | 5.683 to 6.435 | -18.408 (seed 9) | 17.139 (seed 15) | missed (offset_sigma_every_corner, offset_sigma_nominal_every_corner, offset_sigma, offset_sigma_nominal) |
| ss_hot | 1.2 | 1-500 | 500 | 0 | -0.238 | 5.736 | 5.401 to 6.115 | -17.822 (seed 9) | 16.260 (seed 15) | missed (offset_sigma_every_corner, offset_sigma_nominal_every_corner, offset_sigma, offset_sigma_nominal) |
| ff_hot | 1.0 | 1-500 | 500 | 0 | -0.349 | 5.146 | 4.846 to 5.487 | -16.748 (seed 9) | 15.283 (seed 15) | missed (offset_sigma_every_corner, offset_sigma_nominal_every_corner, offset_sigma, offset_sigma_nominal) |
| ff_hot | 1.2 | 1-500 | 500 | 0 | -0.162 | 5.052 | 4.757 to 5.387 | -16.650 (seed 9) | 15.088 (seed 15) | missed (offset_sigma_every_corner, offset_sigma_nominal_every_corner, offset_sigma, offset_sigma_nominal) |

Figures from the logs beside those in signoff's values.csv:

| Row | Where | From the logs | values.csv | Difference | Agrees |
|---|---|---|---|---|---|
| offset_sigma | tt vdd=1.0, sigma of 500 samples | 4.73254125 | 4.73254125 | 0.0e+00 | yes |
| offset_sigma | tt vdd=1.2, sigma of 500 samples | 4.75091898 | 4.75091898 | 0.0e+00 | yes |
| offset_sigma | ss_cold vdd=1.0, sigma of 500 samples | 4.5862302 | 4.5862302 | 0.0e+00 | yes |
| offset_sigma | ss_cold vdd=1.2, sigma of 500 samples | 4.31889487 | 4.31889487 | 0.0e+00 | yes |
| offset_sigma | ss_hot vdd=1.0, sigma of 500 samples | 6.0354781 | 6.0354781 | 0.0e+00 | yes |
| offset_sigma | ss_hot vdd=1.2, sigma of 500 samples | 5.7360481 | 5.7360481 | 0.0e+00 | yes |
| offset_sigma | ff_hot vdd=1.0, sigma of 500 samples | 5.14640742 | 5.14640742 | -8.9e-16 | yes |
| offset_sigma | ff_hot vdd=1.2, sigma of 500 samples | 5.05234925 | 5.05234925 | 0.0e+00 | yes |
| offset_sigma_nominal | tt vdd=1.0, sigma of 500 samples | 4.73254125 | 4.73254125 | 0.0e+00 | yes |
| offset_sigma_nominal | tt vdd=1.2, sigma of 500 samples | 4.75091898 | 4.75091898 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_cold vdd=1.0, sigma of 500 samples | 4.5862302 | 4.5862302 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_cold vdd=1.2, sigma of 500 samples | 4.31889487 | 4.31889487 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_hot vdd=1.0, sigma of 500 samples | 6.0354781 | 6.0354781 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_hot vdd=1.2, sigma of 500 samples | 5.7360481 | 5.7360481 | 0.0e+00 | yes |
| offset_sigma_nominal | ff_hot vdd=1.0, sigma of 500 samples | 5.14640742 | 5.14640742 | -8.9e-16 | yes |
| offset_sigma_nominal | ff_hot vdd=1.2, sigma of 500 samples | 5.05234925 | 5.05234925 | 0.0e+00 | yes |
| offset_mean | tt vdd=1.0, mean of 500 samples | -0.416992188 | -0.416992188 | 0.0e+00 | yes |
| offset_mean | tt vdd=1.2, mean of 500 samples | -0.26171875 | -0.26171875 | 0.0e+00 | yes |
| offset_mean | ss_cold vdd=1.0, mean of 500 samples | -0.288671875 | -0.288671875 | 0.0e+00 | yes |
| offset_mean | ss_cold vdd=1.2, mean of 500 samples | -0.232421875 | -0.232421875 | 0.0e+00 | yes |
| offset_mean | ss_hot vdd=1.0, mean of 500 samples | -0.450976563 | -0.450976563 | 0.0e+00 | yes |
| offset_mean | ss_hot vdd=1.2, mean of 500 samples | -0.238476563 | -0.238476563 | 0.0e+00 | yes |
| offset_mean | ff_hot vdd=1.0, mean of 500 samples | -0.349023438 | -0.349023438 | 0.0e+00 | yes |
| offset_mean | ff_hot vdd=1.2, mean of 500 samples | -0.161523438 | -0.161523438 | 0.0e+00 | yes |
| offset_sigma_every_corner | tt vdd=1.0, sigma of 500 samples | 4.73254125 | 4.73254125 | 0.0e+00 | yes |
| offset_sigma_every_corner | tt vdd=1.2, sigma of 500 samples | 4.75091898 | 4.75091898 | 0.0e+00 | yes |
| offset_sigma_every_corner | ss_cold vdd=1.0, sigma of 500 samples | 4.5862302 | 4.5862302 | 0.0e+00 | yes |
| offset_sigma_every_corner | ss_cold vdd=1.2, sigma of 500 samples | 4.31889487 | 4.31889487 | 0.0e+00 | yes |
| offset_sigma_every_corner | ss_hot vdd=1.0, sigma of 500 samples | 6.0354781 | 6.0354781 | 0.0e+00 | yes |
| offset_sigma_every_corner | ss_hot vdd=1.2, sigma of 500 samples | 5.7360481 | 5.7360481 | 0.0e+00 | yes |
| offset_sigma_every_corner | ff_hot vdd=1.0, sigma of 500 samples | 5.14640742 | 5.14640742 | -8.9e-16 | yes |
| offset_sigma_every_corner | ff_hot vdd=1.2, sigma of 500 samples | 5.05234925 | 5.05234925 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | tt vdd=1.0, sigma of 500 samples | 4.73254125 | 4.73254125 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | tt vdd=1.2, sigma of 500 samples | 4.75091898 | 4.75091898 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | ss_cold vdd=1.0, sigma of 500 samples | 4.5862302 | 4.5862302 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | ss_cold vdd=1.2, sigma of 500 samples | 4.31889487 | 4.31889487 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | ss_hot vdd=1.0, sigma of 500 samples | 6.0354781 | 6.0354781 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | ss_hot vdd=1.2, sigma of 500 samples | 5.7360481 | 5.7360481 | 0.0e+00 | yes |
| offset_sigma_nominal_every_corner | ff_hot vdd=1.0, sigma of 500 samples | 5.14640742 | 5.14640742 | -8.9e-16 | yes |
| offset_sigma_nominal_every_corner | ff_hot vdd=1.2, sigma of 500 samples | 5.05234925 | 5.05234925 | 0.0e+00 | yes |

The histograms show the good samples of each group.

![offset at tt, 1.0 V](montecarlo/offset_tt_vdd_1.0.svg)
![offset at tt, 1.2 V](montecarlo/offset_tt_vdd_1.2.svg)
![offset at ss_cold, 1.0 V](montecarlo/offset_ss_cold_vdd_1.0.svg)
![offset at ss_cold, 1.2 V](montecarlo/offset_ss_cold_vdd_1.2.svg)
![offset at ss_hot, 1.0 V](montecarlo/offset_ss_hot_vdd_1.0.svg)
![offset at ss_hot, 1.2 V](montecarlo/offset_ss_hot_vdd_1.2.svg)
![offset at ff_hot, 1.0 V](montecarlo/offset_ff_hot_vdd_1.0.svg)
![offset at ff_hot, 1.2 V](montecarlo/offset_ff_hot_vdd_1.2.svg)

## Yield

A sample counts as resolved when the testbench prints `resolved = 1`. The interval is the two-sided Clopper-Pearson interval, and the lower bound is the one-sided Clopper-Pearson bound.

| Row | Statistic | Limit |
|---|---|---|
| yield | mean | at least 0.95 |

| Corner | VDD (V) | Seeds | Samples | Failed | Resolved | Fraction | 95 % interval | 95 % lower bound | Status |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.0 | 1-500 | 500 | 0 | 0 of 500 | 0.0000 | 0.0000 to 0.0074 | 0.0000 | missed (yield) |
| ss_hot | 1.0 | 1-500 | 500 | 0 | 500 of 500 | 1.0000 | 0.9926 to 1.0000 | 0.9940 | met |

Figures from the logs beside those in signoff's values.csv:

| Row | Where | From the logs | values.csv | Difference | Agrees |
|---|---|---|---|---|---|
| yield | ss_cold vdd=1.0, mean of 500 samples | 0 | 0 | 0.0e+00 | yes |
| yield | ss_hot vdd=1.0, mean of 500 samples | 1 | 1 | 0.0e+00 | yes |

## Failed samples

The logs keep no exit status. A run counts as failed when its log shows an ngspice error or a failed measure, or ends with quit, because both testbenches quit only to fail a sample (the offset search exits with status 1). The reason is the error or the testbench's own message.

No sample failed.
