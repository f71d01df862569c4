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
| offset_sigma | sigma | at most 5 mV |
| offset_sigma_nominal | sigma | at most 5 mV |
| offset_mean | mean | at least -5 and at most 5 mV |

| Corner | VDD (V) | Seeds | Samples | Failed | Mean (mV) | Sigma (mV) | Sigma, 95 % interval (mV) | Least (mV) | Greatest (mV) | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 1-500 | 500 | 0 | -0.282 | 4.891 | 4.606 to 5.215 | -14.111 (seed 429) | 11.963 (seed 175) | met |
| tt | 1.2 | 1-500 | 500 | 0 | -0.214 | 4.861 | 4.577 to 5.183 | -13.818 (seed 429) | 12.842 (seed 175) | met |
| ss_cold | 1.0 | 1-500 | 500 | 0 | -0.158 | 4.783 | 4.504 to 5.100 | -13.721 (seed 45) | 11.670 (seed 175) | met |
| ss_cold | 1.2 | 1-500 | 500 | 0 | -0.142 | 4.470 | 4.209 to 4.766 | -13.037 (seed 45) | 10.889 (seed 175) | met |
| ss_hot | 1.0 | 1-500 | 500 | 0 | -0.401 | 6.125 | 5.768 to 6.530 | -17.236 (seed 44) | 17.236 (seed 175) | missed (offset_sigma, offset_sigma_nominal) |
| ss_hot | 1.2 | 1-500 | 500 | 0 | -0.271 | 5.781 | 5.444 to 6.164 | -15.869 (seed 429) | 16.943 (seed 175) | missed (offset_sigma, offset_sigma_nominal) |
| ff_hot | 1.0 | 1-500 | 500 | 0 | -0.229 | 5.262 | 4.954 to 5.610 | -14.307 (seed 429) | 13.623 (seed 175) | missed (offset_sigma, offset_sigma_nominal) |
| ff_hot | 1.2 | 1-500 | 500 | 0 | -0.127 | 5.128 | 4.828 to 5.467 | -13.525 (seed 410) | 14.111 (seed 175) | missed (offset_sigma, offset_sigma_nominal) |

Figures from the logs beside those in signoff's values.csv:

| Row | Where | From the logs | values.csv | Difference | Agrees |
|---|---|---|---|---|---|
| offset_sigma | tt vdd=1.0, sigma of 500 samples | 4.89131963 | 4.89131963 | 0.0e+00 | yes |
| offset_sigma | tt vdd=1.2, sigma of 500 samples | 4.86116623 | 4.86116623 | 0.0e+00 | yes |
| offset_sigma | ss_cold vdd=1.0, sigma of 500 samples | 4.78342556 | 4.78342556 | -8.9e-16 | yes |
| offset_sigma | ss_cold vdd=1.2, sigma of 500 samples | 4.46993648 | 4.46993648 | 0.0e+00 | yes |
| offset_sigma | ss_hot vdd=1.0, sigma of 500 samples | 6.12512823 | 6.12512823 | 0.0e+00 | yes |
| offset_sigma | ss_hot vdd=1.2, sigma of 500 samples | 5.78134164 | 5.78134164 | 0.0e+00 | yes |
| offset_sigma | ff_hot vdd=1.0, sigma of 500 samples | 5.26153531 | 5.26153531 | 0.0e+00 | yes |
| offset_sigma | ff_hot vdd=1.2, sigma of 500 samples | 5.12773596 | 5.12773596 | 0.0e+00 | yes |
| offset_sigma_nominal | tt vdd=1.0, sigma of 500 samples | 4.89131963 | 4.89131963 | 0.0e+00 | yes |
| offset_sigma_nominal | tt vdd=1.2, sigma of 500 samples | 4.86116623 | 4.86116623 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_cold vdd=1.0, sigma of 500 samples | 4.78342556 | 4.78342556 | -8.9e-16 | yes |
| offset_sigma_nominal | ss_cold vdd=1.2, sigma of 500 samples | 4.46993648 | 4.46993648 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_hot vdd=1.0, sigma of 500 samples | 6.12512823 | 6.12512823 | 0.0e+00 | yes |
| offset_sigma_nominal | ss_hot vdd=1.2, sigma of 500 samples | 5.78134164 | 5.78134164 | 0.0e+00 | yes |
| offset_sigma_nominal | ff_hot vdd=1.0, sigma of 500 samples | 5.26153531 | 5.26153531 | 0.0e+00 | yes |
| offset_sigma_nominal | ff_hot vdd=1.2, sigma of 500 samples | 5.12773596 | 5.12773596 | 0.0e+00 | yes |
| offset_mean | tt vdd=1.0, mean of 500 samples | -0.28203125 | -0.28203125 | 0.0e+00 | yes |
| offset_mean | tt vdd=1.2, mean of 500 samples | -0.214453125 | -0.214453125 | 0.0e+00 | yes |
| offset_mean | ss_cold vdd=1.0, mean of 500 samples | -0.157617188 | -0.157617188 | 0.0e+00 | yes |
| offset_mean | ss_cold vdd=1.2, mean of 500 samples | -0.141601563 | -0.141601563 | 0.0e+00 | yes |
| offset_mean | ss_hot vdd=1.0, mean of 500 samples | -0.40078125 | -0.40078125 | 0.0e+00 | yes |
| offset_mean | ss_hot vdd=1.2, mean of 500 samples | -0.271484375 | -0.271484375 | 0.0e+00 | yes |
| offset_mean | ff_hot vdd=1.0, mean of 500 samples | -0.229101563 | -0.229101563 | 0.0e+00 | yes |
| offset_mean | ff_hot vdd=1.2, mean of 500 samples | -0.12734375 | -0.12734375 | 0.0e+00 | yes |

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
