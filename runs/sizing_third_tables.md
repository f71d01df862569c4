<!-- written by python3 -m phetile.studies.sizing report --candidates third --every-corner --workers 8 --out runs/sizing_third_tables.md; edit the generator, not this file -->

## Sizes (W/L in um, fingers after x)

| device | third_drawn | third_crossed | third_direct | third_direct_tuned | third_direct_release | third_direct_latch | third_feedback | third_stopped | third_stopped_latch |
|---|---|---|---|---|---|---|---|---|---|
| pair | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 |
| tail | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 |
| reset | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 |
| latch_tail | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 1.5/0.35 | 2/0.35 | 2/0.35 |
| trigger | - | - | - | - | - | - | - | - | - |
| latch_p | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.35 x2 | 1.5/0.35 | 1.5/0.35 | 2/0.35 x2 |
| latch_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.84/0.35 | 0.42/0.35 | 0.42/0.35 | 0.84/0.35 |
| release | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.42/0.35 | 1.2/0.35 | 1.2/0.35 | 0.6/0.35 | 1.2/0.35 | 1.2/0.35 |
| clock_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| clock_p | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.84/0.5 | 0.42/0.5 | 0.42/0.5 |
| driver_n | 0.84/0.35 | 0.84/0.35 | - | - | - | - | - | - | - |
| driver_p | 1.5/0.35 | 1.5/0.35 | - | - | - | - | - | - | - |
| sense_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.84/0.35 | 0.84/0.35 | 0.84/0.35 | 0.42/0.35 | 0.84/0.35 | 0.84/0.35 |
| sense_p | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 |
| output_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| output_p | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 |
| bias_stack | - | - | - | - | - | - | - | - | - |
| bias_p | - | - | - | - | - | - | - | - | - |
| bias_n | - | - | - | - | - | - | - | - | - |
| bias_cap | - | - | - | - | - | - | - | - | - |
| limit_n | - | - | - | - | - | - | - | - | - |
| limit_p | - | - | - | - | - | - | - | - | - |
| precharge | - | - | - | - | - | - | - | - | - |
| keeper | - | - | - | - | - | - | - | - | - |
| side_switch | - | - | - | - | - | - | 2/0.35 | 2/0.35 | 2/0.35 |
| control | - | - | - | - | - | - | 0.84/0.35 | - | - |
| topology | release | crossed | direct | direct | direct | direct | feedback | stopped | stopped |
| wiring on dip, din (fF) | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 | 3 |

## Decision time (ns), 1 mV, 1.08 V, slower sign

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_drawn | 2.39 | 4.20 | 2.85 | 1.86 |
| third_crossed | 2.74 | 4.44 | 3.44 | 2.32 |
| third_direct | 2.23 | 3.86 | 2.74 | 1.86 |
| third_direct_tuned | 2.16 | 3.31 | 2.70 | 1.83 |
| third_direct_release | 2.36 | 4.51 | 2.82 | 1.92 |
| third_direct_latch | 2.20 | 4.34 | 2.52 | 1.73 |
| third_feedback | 2.53 | 4.77 | 3.03 | 2.19 |
| third_stopped | 2.82 | fails | 3.39 | 2.30 |
| third_stopped_latch | 2.60 | 4.88 | 3.00 | 2.08 |

## Energy (fJ), 1 mV, 1.2 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_drawn | 187.7 | 176.3 | 200.1 | 241.4 |
| third_crossed | 188.2 | 177.1 | 200.2 | 238.6 |
| third_direct | 153.1 | 146.6 | 162.3 | 193.4 |
| third_direct_tuned | 152.2 | 144.1 | 162.1 | 196.1 |
| third_direct_release | 172.9 | 173.7 | 181.5 | 213.5 |
| third_direct_latch | 179.5 | 180.7 | 187.9 | 222.3 |
| third_feedback | 177.7 | 146.0 | 190.1 | 242.8 |
| third_stopped | 190.8 | 184.6 | 202.2 | 233.4 |
| third_stopped_latch | 197.0 | 192.3 | 207.8 | 241.9 |

## Decision time (ns) at 20 mV and 1.0 V, nominal devices

| candidate | ss_cold | ss_hot |
|---|---|---|
| third_drawn | 6.50 | 2.93 |
| third_crossed | 6.70 | 3.24 |
| third_direct | 5.98 | 2.42 |
| third_direct_tuned | 4.75 | 2.28 |
| third_direct_release | 7.31 | 2.44 |
| third_direct_latch | 7.11 | 2.32 |
| third_feedback | 7.33 | 2.74 |
| third_stopped | 8.02 | 3.12 |
| third_stopped_latch | 7.79 | 2.91 |

## Higher output at the end of reset (V), after a 20 mV decision, 1.0 V

The 5 ns reset of the 100 MHz clock follows a 20 ns evaluation. The port table has both outputs low in reset, judged here as below VDD/2.

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_drawn | 0.000 | 0.000 | 0.000 | 0.001 |
| third_crossed | 0.000 | 0.000 | 0.000 | 0.001 |
| third_direct | 0.000 | 0.000 | 0.000 | 0.001 |
| third_direct_tuned | 0.000 | 0.000 | 0.000 | 0.001 |
| third_direct_release | 0.000 | 0.000 | 0.000 | 0.001 |
| third_direct_latch | 0.000 | 0.000 | 0.000 | 0.001 |
| third_feedback | 0.000 | 0.000 | 0.000 | 0.001 |
| third_stopped | 0.000 | 0.000 | 0.000 | 0.001 |
| third_stopped_latch | 0.000 | 0.000 | 0.000 | 0.001 |

## Decision time (ns), 1 mV, 1.08 V, first-stage tail at 0.42/0.35

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_drawn | 3.26 | fails | 3.99 | 2.58 |
| third_crossed | 3.51 | fails | 4.41 | 2.96 |
| third_direct | 3.08 | fails | 3.80 | 2.56 |
| third_direct_tuned | 2.78 | 4.38 | 3.43 | 2.40 |
| third_direct_release | 3.46 | fails | 4.22 | 2.78 |
| third_direct_latch | 3.30 | fails | 3.97 | 2.61 |
| third_feedback | 3.52 | fails | 4.26 | 3.30 |
| third_stopped | 4.00 | fails | 4.79 | 3.23 |
| third_stopped_latch | 3.80 | fails | 4.53 | 3.02 |

## Noise (mV), input-referred, the noise bench at 1.2 V

| candidate | tt |
|---|---|
| third_drawn | 0.614 |
| third_crossed | 0.606 |
| third_direct | 0.427 |
| third_direct_tuned | 0.475 |
| third_direct_release | 0.347 |
| third_direct_latch | 0.354 |
| third_feedback | 0.937 |
| third_stopped | fails |
| third_stopped_latch | fails |

## Drains at the end of evaluation (V), losing / winning, 1 mV, 1.08 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_drawn | 0.000 / 0.000 | 0.602 / 0.601 | 0.000 / 0.000 | 0.003 / 0.003 |
| third_crossed | 0.000 / 0.000 | 0.603 / 0.601 | 0.000 / 0.000 | 0.003 / 0.003 |
| third_direct | 0.000 / 0.000 | 0.527 / 0.522 | 0.000 / 0.000 | 0.003 / 0.003 |
| third_direct_tuned | 0.000 / 0.000 | 0.509 / 0.500 | 0.000 / 0.000 | 0.003 / 0.003 |
| third_direct_release | 0.000 / 0.000 | 0.583 / 0.591 | 0.000 / 0.000 | 0.003 / 0.003 |
| third_direct_latch | 0.000 / 0.000 | 0.583 / 0.591 | 0.000 / 0.000 | 0.003 / 0.003 |
| third_feedback | 0.893 / 0.305 | 0.670 / 0.669 | 0.892 / 0.275 | 1.073 / 0.008 |
| third_stopped | 0.097 / 0.000 | 0.631 / 0.641 | 0.045 / 0.001 | 0.041 / 0.003 |
| third_stopped_latch | 0.111 / 0.000 | 0.607 / 0.637 | 0.076 / 0.001 | 0.066 / 0.003 |

## Energy by supply branch (fJ), 1 mV, 1.2 V

| candidate | corner | clock | first | second | output | bias | pin |
|---|---|---|---|---|---|---|---|
| third_drawn | tt | 38.8 | 64.5 | 59.7 | 20.0 | 0.0 | 4.6 |
| third_drawn | ss_cold | 34.5 | 55.9 | 63.3 | 18.8 | 0.0 | 3.9 |
| third_drawn | ss_hot | 40.6 | 73.3 | 60.3 | 21.1 | 0.0 | 4.8 |
| third_drawn | ff_hot | 51.1 | 81.9 | 75.1 | 27.7 | 0.0 | 5.6 |
| third_crossed | tt | 38.8 | 64.5 | 60.1 | 20.2 | 0.0 | 4.6 |
| third_crossed | ss_cold | 34.5 | 55.9 | 63.9 | 19.0 | 0.0 | 3.9 |
| third_crossed | ss_hot | 40.6 | 73.3 | 60.8 | 20.7 | 0.0 | 4.8 |
| third_crossed | ff_hot | 51.1 | 81.9 | 75.4 | 24.6 | 0.0 | 5.6 |
| third_direct | tt | 10.1 | 65.4 | 41.2 | 20.2 | 0.0 | 16.2 |
| third_direct | ss_cold | 8.8 | 56.6 | 48.2 | 19.0 | 0.0 | 14.0 |
| third_direct | ss_hot | 10.7 | 74.5 | 39.8 | 20.7 | 0.0 | 16.7 |
| third_direct | ff_hot | 12.4 | 83.1 | 54.4 | 24.7 | 0.0 | 18.8 |
| third_direct_tuned | tt | 10.7 | 64.2 | 41.9 | 20.9 | 0.0 | 14.5 |
| third_direct_tuned | ss_cold | 9.3 | 55.5 | 47.0 | 19.7 | 0.0 | 12.7 |
| third_direct_tuned | ss_hot | 11.2 | 73.2 | 41.3 | 21.5 | 0.0 | 14.9 |
| third_direct_tuned | ff_hot | 12.7 | 81.8 | 59.4 | 25.5 | 0.0 | 16.7 |
| third_direct_release | tt | 10.7 | 69.6 | 57.1 | 20.9 | 0.0 | 14.5 |
| third_direct_release | ss_cold | 9.3 | 60.6 | 71.4 | 19.8 | 0.0 | 12.7 |
| third_direct_release | ss_hot | 11.2 | 78.7 | 55.1 | 21.5 | 0.0 | 14.9 |
| third_direct_release | ff_hot | 12.7 | 87.6 | 71.2 | 25.3 | 0.0 | 16.7 |
| third_direct_latch | tt | 10.7 | 69.6 | 63.6 | 20.9 | 0.0 | 14.5 |
| third_direct_latch | ss_cold | 9.3 | 60.6 | 78.4 | 19.8 | 0.0 | 12.7 |
| third_direct_latch | ss_hot | 11.2 | 78.7 | 61.5 | 21.6 | 0.0 | 14.9 |
| third_direct_latch | ff_hot | 12.7 | 87.6 | 79.8 | 25.4 | 0.0 | 16.7 |
| third_feedback | tt | 10.1 | 73.0 | 58.3 | 20.1 | 0.0 | 16.2 |
| third_feedback | ss_cold | 8.8 | 37.7 | 66.5 | 18.9 | 0.0 | 13.9 |
| third_feedback | ss_hot | 10.7 | 85.6 | 56.5 | 20.7 | 0.0 | 16.7 |
| third_feedback | ff_hot | 12.4 | 106.6 | 80.2 | 24.8 | 0.0 | 18.8 |
| third_stopped | tt | 10.7 | 67.0 | 71.2 | 27.3 | 0.0 | 14.5 |
| third_stopped | ss_cold | 9.3 | 51.5 | 85.2 | 25.8 | 0.0 | 12.7 |
| third_stopped | ss_hot | 11.2 | 78.5 | 69.6 | 28.0 | 0.0 | 14.9 |
| third_stopped | ff_hot | 12.7 | 85.1 | 86.1 | 32.7 | 0.0 | 16.7 |
| third_stopped_latch | tt | 10.7 | 65.5 | 78.9 | 27.3 | 0.0 | 14.5 |
| third_stopped_latch | ss_cold | 9.3 | 51.1 | 93.4 | 25.9 | 0.0 | 12.7 |
| third_stopped_latch | ss_hot | 11.2 | 76.4 | 77.3 | 28.0 | 0.0 | 14.9 |
| third_stopped_latch | ff_hot | 12.7 | 83.6 | 96.2 | 32.7 | 0.0 | 16.7 |

## Offset

Budget from the sensitivity to the kit's own threshold term of each group, at tt and 1.2 V, and at ss_hot and 1.0 V. Monte Carlo of 40 samples, seeds 1 to 40, mismatch on every device. A sample whose search ended undecided wider than 1 mV is unresolved and left out of mean and sigma; the last column counts them in the order of the Monte Carlo columns.

| candidate | budget tt 1.2 V | budget ss_hot 1.0 V | MC sigma tt 1.2 V | MC mean tt 1.2 V | MC sigma tt 1.0 V | MC sigma ss_cold 1.2 V | MC sigma ss_cold 1.0 V | MC sigma ss_hot 1.2 V | MC sigma ss_hot 1.0 V | MC sigma ff_hot 1.2 V | MC sigma ff_hot 1.0 V | unresolved samples |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| third_drawn | 5.10 | 7.33 | 4.40 | -0.04 | 4.55 | 4.10 | 4.54 | 6.12 | 6.57 | 4.79 | 5.00 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_crossed | 5.12 | 7.36 | 4.42 | -0.04 | 4.55 | 4.10 | 4.53 | 6.18 | 6.60 | 4.81 | 5.02 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_direct | 4.95 | 6.83 | 5.13 | 0.97 | 5.39 | 4.93 | 5.40 | 6.11 | 6.84 | 5.22 | 5.57 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_direct_tuned | 6.56 | 11.37 | 6.62 | 1.42 | 8.09 | 7.21 | 9.09 | 8.43 | 10.92 | 6.48 | 7.32 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_direct_release | 3.84 | 4.34 | 4.11 | 0.53 | 4.17 | 4.00 | 4.15 | 4.40 | 4.59 | 4.13 | 4.27 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_direct_latch | 3.88 | 4.45 | 4.14 | 0.55 | 4.25 | 4.01 | 4.19 | 4.46 | 4.70 | 4.20 | 4.35 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_feedback | 4.53 | 6.56 | 3.78 | 0.27 | 4.00 | 3.65 | 7.74 | 3.89 | 4.18 | 3.92 | 4.28 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_stopped | 4.17 | 4.82 | 3.99 | 0.52 | 3.83 | 3.76 | 3.74 | 4.53 | 4.47 | 4.28 | 4.18 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_stopped_latch | 4.24 | 4.97 | 4.05 | 0.54 | 3.90 | 3.77 | 3.77 | 4.64 | 4.60 | 4.40 | 4.32 | 0, 0, 0, 0, 0, 0, 0, 0 |

## Largest relative miss

Each binding row's worst figure over its limit: decision time over 3 ns, energy over 150 fJ, the 20 mV decision at 1.0 V over 5 ns, offset sigma over 5 mV, the magnitude of the mean at tt and 1.2 V over 5 mV, and the higher output at the end of reset over VDD/2. A run that failed counts as infinite. Noise over 1 mV at tt and 1.2 V is judged too, and area is not judged on the schematic.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | noise | largest |
|---|---|---|---|---|---|---|---|---|
| third_direct | 1.286 | 1.290 | 1.196 | 1.368 | 0.194 | 0.002 | 0.427 | 1.368 |
| third_direct_latch | 1.445 | 1.482 | 1.421 | 0.939 | 0.110 | 0.002 | 0.354 | 1.482 |
| third_direct_release | 1.505 | 1.424 | 1.463 | 0.918 | 0.105 | 0.002 | 0.347 | 1.505 |
| third_crossed | 1.480 | 1.591 | 1.340 | 1.320 | 0.007 | 0.002 | 0.606 | 1.591 |
| third_drawn | 1.399 | 1.609 | 1.299 | 1.313 | 0.008 | 0.002 | 0.614 | 1.609 |
| third_feedback | 1.588 | 1.619 | 1.465 | 1.547 | 0.054 | 0.002 | 0.937 | 1.619 |
| third_direct_tuned | 1.104 | 1.307 | 0.950 | 2.183 | 0.283 | 0.002 | 0.475 | 2.183 |
| third_stopped | inf | 1.556 | 1.604 | 0.907 | 0.104 | 0.002 | inf | inf |
| third_stopped_latch | 1.626 | 1.613 | 1.557 | 0.929 | 0.108 | 0.002 | inf | inf |

## Largest relative miss of the design targets

The same figures over the design targets where one is set inside the limit: decision time over 2.7 ns, energy over 135 fJ, offset sigma over 4.2 mV and noise over 0.8 mV; the other rows at their limits.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | noise | largest |
|---|---|---|---|---|---|---|---|---|
| third_direct | 1.429 | 1.433 | 1.196 | 1.629 | 0.194 | 0.002 | 0.534 | 1.629 |
| third_direct_latch | 1.606 | 1.647 | 1.421 | 1.118 | 0.110 | 0.002 | 0.443 | 1.647 |
| third_direct_release | 1.672 | 1.582 | 1.463 | 1.092 | 0.105 | 0.002 | 0.434 | 1.672 |
| third_crossed | 1.644 | 1.768 | 1.340 | 1.572 | 0.007 | 0.002 | 0.757 | 1.768 |
| third_drawn | 1.554 | 1.788 | 1.299 | 1.563 | 0.008 | 0.002 | 0.767 | 1.788 |
| third_feedback | 1.765 | 1.799 | 1.465 | 1.842 | 0.054 | 0.002 | 1.172 | 1.842 |
| third_direct_tuned | 1.227 | 1.452 | 0.950 | 2.599 | 0.283 | 0.002 | 0.594 | 2.599 |
| third_stopped | inf | 1.729 | 1.604 | 1.080 | 0.104 | 0.002 | inf | inf |
| third_stopped_latch | 1.807 | 1.792 | 1.557 | 1.106 | 0.108 | 0.002 | inf | inf |

Offset budget of third_drawn (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.158 | 3.37 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.123 | 2.07 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.07 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.002 | 0.07 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of third_crossed (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.160 | 3.39 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.123 | 2.07 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.002 | 0.07 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.29 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of third_direct (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.150 | 3.19 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.116 | 1.96 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.007 | 0.20 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of third_direct_tuned (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.226 | 4.81 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.153 | 3.07 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.009 | 0.26 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.005 | 0.11 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.001 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| T2 | pfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of third_direct_release (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.081 | 1.73 |
| QN/QP | nfet_01v8_lvt | 0.42 | 0.095 | 1.13 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.006 | 0.16 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of third_direct_latch (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.097 | 1.79 |
| QN/QP | nfet_01v8_lvt | 0.42 | 0.099 | 1.18 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.006 | 0.16 |
| LNN/LNP | nfet_01v8_lvt | 0.29 | 0.003 | 0.05 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of third_feedback (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.990 | 3.23 |
| CN/CP | pfet_01v8_lvt | 0.29 | -0.076 | 2.15 |
| WN/WP | nfet_01v8_lvt | 0.70 | -0.179 | 1.65 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | -0.053 | 1.14 |
| QN/QP | nfet_01v8_lvt | 0.21 | -0.049 | 0.83 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | 0.015 | 0.50 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | -0.014 | 0.34 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | -0.015 | 0.29 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.014 | 0.29 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.014 | 0.29 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.014 | 0.24 |
| RN/RP | pfet_01v8_lvt | 0.29 | 0.006 | 0.18 |
| T1 | nfet_01v8_lvt | 0.70 | 0.014 | 0.09 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of third_stopped (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.098 | 2.08 |
| QN/QP | nfet_01v8_lvt | 0.42 | 0.127 | 1.52 |
| WN/WP | nfet_01v8_lvt | 0.70 | -0.054 | 0.50 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.008 | 0.22 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.003 | 0.11 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of third_stopped_latch (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.118 | 2.18 |
| QN/QP | nfet_01v8_lvt | 0.42 | 0.133 | 1.58 |
| WN/WP | nfet_01v8_lvt | 0.70 | -0.055 | 0.51 |
| RN/RP | pfet_01v8_lvt | 0.29 | -0.008 | 0.22 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.003 | 0.11 |
| LNN/LNP | nfet_01v8_lvt | 0.29 | 0.003 | 0.04 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
