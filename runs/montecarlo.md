<!-- written by python3 -m phetile.montecarlo build/montecarlo; edit the generator, not this file -->

# Monte Carlo of the double-tail comparator

Each sample is one ngspice run of the comparator's schematic with the PDK's mismatch models, drawn from the seed that signoff gives the run. The same seeds are drawn at every corner and supply of a testbench. The runs were made by these commands, as rebuilt from their folders:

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
| tt | 1.0 | 1-500 | 500 | 0 | 0.064 | 5.349 | 5.037 to 5.703 | -16.943 (seed 117) | 16.553 (seed 423) | missed (offset_sigma, offset_sigma_nominal) |
| tt | 1.2 | 1-500 | 500 | 5 | 0.106 | 5.328 | 5.015 to 5.682 | -16.748 (seed 117) | 16.357 (seed 423) | failed (5 samples) |
| ss_cold | 1.0 | 1-500 | 500 | 0 | 0.072 | 5.382 | 5.068 to 5.738 | -17.334 (seed 117) | 16.553 (seed 423) | missed (offset_sigma, offset_sigma_nominal) |
| ss_cold | 1.2 | 1-500 | 500 | 0 | 0.123 | 4.947 | 4.658 to 5.274 | -15.967 (seed 117) | 15.283 (seed 423) | met |
| ss_hot | 1.0 | 1-500 | 500 | 9 | 0.039 | 7.359 | 6.925 to 7.850 | -23.096 (seed 464) | 21.240 (seed 423) | failed (9 samples) |
| ss_hot | 1.2 | 1-500 | 500 | 35 | 0.254 | 7.144 | 6.712 to 7.635 | -21.924 (seed 464) | 20.459 (seed 423) | failed (35 samples) |
| ff_hot | 1.0 | 1-500 | 500 | 168 | 0.179 | 5.855 | 5.441 to 6.338 | -17.822 (seed 464) | 13.232 (seed 443) | failed (168 samples) |
| ff_hot | 1.2 | 1-500 | 500 | 292 | 0.633 | 5.684 | 5.185 to 6.290 | -17.139 (seed 350) | 13.525 (seed 191) | failed (292 samples) |

Figures from the logs beside those in signoff's values.csv:

signoff wrote no offset figures to values.csv, because 509 samples failed, so there is nothing to compare.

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
| ss_cold | 1.0 | 1-500 | 500 | 0 | 463 of 500 | 0.9260 | 0.8994 to 0.9474 | 0.9038 | missed (yield) |
| ss_hot | 1.0 | 1-500 | 500 | 0 | 487 of 500 | 0.9740 | 0.9559 to 0.9861 | 0.9590 | met |

Figures from the logs beside those in signoff's values.csv:

| Row | Where | From the logs | values.csv | Difference | Agrees |
|---|---|---|---|---|---|
| yield | ss_cold vdd=1.0, mean of 500 samples | 0.926 | 0.926 | 0.0e+00 | yes |
| yield | ss_hot vdd=1.0, mean of 500 samples | 0.974 | 0.974 | 0.0e+00 | yes |

## Failed samples

The logs keep no exit status. A run counts as failed when its log shows an ngspice error or a failed measure, or ends with quit, because both testbenches quit only to fail a sample (the offset search exits with status 1). The reason is the error or the testbench's own message.

| Testbench | Corner | VDD (V) | Failed | Seeds | Reason |
|---|---|---|---|---|---|
| offset | tt | 1.2 | 3 | 23, 53, 228 | offset: both outputs crossed VDD/2 at step 13 |
| offset | tt | 1.2 | 2 | 345, 420 | offset: both outputs crossed VDD/2 at step 12 |
| offset | ss_hot | 1.0 | 5 | 19, 95, 299-300, 465 | offset: both outputs crossed VDD/2 at step 13 |
| offset | ss_hot | 1.0 | 2 | 278, 410 | offset: both outputs crossed VDD/2 at step 11 |
| offset | ss_hot | 1.0 | 2 | 326, 365 | offset: both outputs crossed VDD/2 at step 12 |
| offset | ss_hot | 1.2 | 17 | 21, 29, 53, 65, 72, 123, 146, 179, 260, 336, 345, 351-352, 420, 454, 472, 486 | offset: both outputs crossed VDD/2 at step 13 |
| offset | ss_hot | 1.2 | 12 | 68, 202, 234, 300, 303, 312, 383, 387, 399, 416, 432, 491 | offset: both outputs crossed VDD/2 at step 12 |
| offset | ss_hot | 1.2 | 2 | 84, 474 | offset: both outputs crossed VDD/2 at step 11 |
| offset | ss_hot | 1.2 | 2 | 168, 266 | offset: both outputs crossed VDD/2 at step 10 |
| offset | ss_hot | 1.2 | 2 | 233, 426 | offset: both outputs crossed VDD/2 at step 9 |
| offset | ff_hot | 1.0 | 74 | 15, 20, 23, 31, 33, 36, 45, 53, 62, 66, 88, 104, 116, 123, 134, 141, 143, 155, 165-166, 169, 193, 205, 213, 225, 230-231, 233-234, 244, 249, 252, 262, 265, 267, 271-273, 282-283, 287, 295, 297, 307, 311-312, 320, 322, 344, 347, 362, 365, 367, 373, 375, 381-382, 388, 390, 397, 404, 413, 417, 419-420, 441, 450, 453, 482, 488, 493-495, 497 | offset: both outputs crossed VDD/2 at step 13 |
| offset | ff_hot | 1.0 | 41 | 16, 43, 65, 76, 79, 84, 91, 105, 127, 138, 144, 147, 157, 174, 179, 188, 195, 200, 216, 237, 259, 281, 296, 300, 345-346, 352, 359-361, 368, 371, 394, 414, 421-422, 432, 444, 458, 472, 480 | offset: both outputs crossed VDD/2 at step 12 |
| offset | ff_hot | 1.0 | 24 | 22, 29, 35, 38, 41, 64, 73, 85, 130, 172, 175, 194, 208, 236, 239, 313-314, 334, 351, 379, 412, 438, 454, 459 | offset: both outputs crossed VDD/2 at step 11 |
| offset | ff_hot | 1.0 | 12 | 28, 150, 191, 210, 269, 290, 321, 327, 418, 436, 467, 498 | offset: both outputs crossed VDD/2 at step 9 |
| offset | ff_hot | 1.0 | 2 | 60, 291 | offset: both outputs crossed VDD/2 at step 8 |
| offset | ff_hot | 1.0 | 3 | 87, 251, 423 | offset: both outputs crossed VDD/2 at step 7 |
| offset | ff_hot | 1.0 | 3 | 96, 102, 491 | offset: both outputs crossed VDD/2 at step 2 |
| offset | ff_hot | 1.0 | 9 | 135, 163, 181, 192, 227, 245, 293, 391, 451 | offset: both outputs crossed VDD/2 at step 10 |
| offset | ff_hot | 1.2 | 68 | 1, 7, 9, 11, 24, 28, 33, 41, 45, 57, 70, 79, 84, 119, 123, 129, 133, 137, 140, 143, 150, 154, 163, 174-175, 177, 222, 230, 244, 253, 256, 262, 264, 267, 270, 279, 286, 289, 295, 298, 300, 312-313, 317, 349, 353, 367, 369, 371, 381, 384, 391, 407, 411, 415, 418, 420, 430, 432, 434, 445, 450, 453, 456, 461, 468, 478, 493 | offset: both outputs crossed VDD/2 at step 12 |
| offset | ff_hot | 1.2 | 147 | 3, 5-6, 15, 22-23, 27, 30, 35-36, 43-44, 48, 51, 53, 59, 62, 65, 67-68, 71, 76, 82, 87-90, 95-96, 99, 101-102, 104-105, 108, 114-115, 117-118, 132, 134, 139, 144, 146, 148, 155, 158-159, 161, 165, 167-168, 170-172, 182-183, 187, 192, 194-195, 200-201, 209-210, 213, 215, 218, 221, 224, 228-229, 231, 240-241, 243, 249-252, 254, 258, 260, 265, 268, 274, 278, 280-281, 287, 297, 309, 311, 315, 318, 320-321, 331-332, 336, 344-345, 348, 357-358, 360, 362, 364-365, 370, 373, 375, 378-379, 386, 388, 390, 394, 398-399, 404, 410, 412-414, 417, 419, 422, 425-426, 428, 435, 437-438, 440, 443, 446, 451, 454, 464, 473, 486, 488, 494-495, 497, 500 | offset: both outputs crossed VDD/2 at step 13 |
| offset | ff_hot | 1.2 | 3 | 10, 225, 328 | offset: both outputs crossed VDD/2 at step 2 |
| offset | ff_hot | 1.2 | 37 | 13, 25, 29, 60, 75, 122, 138, 157, 189, 196, 207, 234, 239, 266, 272-273, 283, 293, 301, 307, 322, 340, 346, 355, 361, 377, 383, 408, 423, 436, 444, 449, 480, 482, 485, 487, 498 | offset: both outputs crossed VDD/2 at step 11 |
| offset | ff_hot | 1.2 | 3 | 18, 46, 466 | offset: both outputs crossed VDD/2 at step 8 |
| offset | ff_hot | 1.2 | 20 | 20, 78, 141, 176, 181, 233, 235, 238, 269, 284, 316, 325, 342, 352, 385, 396, 472, 479, 481, 491 | offset: both outputs crossed VDD/2 at step 10 |
| offset | ff_hot | 1.2 | 13 | 21, 66, 85, 120, 128, 179, 193, 205, 333, 341, 366, 463, 475 | offset: both outputs crossed VDD/2 at step 9 |
| offset | ff_hot | 1.2 | 1 | 116 | offset: both outputs crossed VDD/2 at step 7 |
