<!-- written by python3 -m phetile.studies.sizing report --candidates third_review --every-corner --workers 8 --out runs/sizing_third_review_tables.md; edit the generator, not this file -->

## Sizes (W/L in um, fingers after x)

| device | third_direct_mid | third_direct_mid_latch |
|---|---|---|
| pair | 4/0.35 x2 | 4/0.35 x2 |
| tail | 2/0.35 | 2/0.35 |
| reset | 0.42/0.35 | 0.42/0.35 |
| latch_tail | 2/0.35 | 2/0.35 |
| trigger | - | - |
| latch_p | 1.5/0.35 | 2/0.35 x2 |
| latch_n | 0.42/0.35 | 0.42/0.35 |
| release | 0.84/0.35 | 0.84/0.35 |
| clock_n | 0.42/0.35 | 0.42/0.35 |
| clock_p | 0.42/0.5 | 0.42/0.5 |
| driver_n | - | - |
| driver_p | - | - |
| sense_n | 0.84/0.35 | 0.84/0.35 |
| sense_p | 0.42/0.5 | 0.42/0.5 |
| output_n | 0.42/0.35 | 0.42/0.35 |
| output_p | 0.84/0.5 | 0.84/0.5 |
| bias_stack | - | - |
| bias_p | - | - |
| bias_n | - | - |
| bias_cap | - | - |
| limit_n | - | - |
| limit_p | - | - |
| precharge | - | - |
| keeper | - | - |
| side_switch | - | - |
| control | - | - |
| topology | direct | direct |
| wiring on dip, din (fF) | 3 | 3 |

## Decision time (ns), 1 mV, 1.08 V, slower sign

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 2.22 | 3.91 | 2.71 | 1.85 |
| third_direct_mid_latch | 2.13 | 3.75 | 2.62 | 1.82 |

## Energy (fJ), 1 mV, 1.2 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 157.9 | 156.0 | 166.2 | 196.6 |
| third_direct_mid_latch | 161.5 | 159.9 | 169.7 | 202.9 |

## Decision time (ns) at 20 mV and 1.0 V, nominal devices

| candidate | ss_cold | ss_hot |
|---|---|---|
| third_direct_mid | 6.10 | 2.30 |
| third_direct_mid_latch | 5.82 | 2.24 |

## Higher output at the end of reset (V), after a 20 mV decision, 1.0 V

The 5 ns reset of the 100 MHz clock follows a 20 ns evaluation. The port table has both outputs low in reset, judged here as below VDD/2.

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 0.000 | 0.000 | 0.000 | 0.001 |
| third_direct_mid_latch | 0.000 | 0.000 | 0.000 | 0.001 |

## Decision time (ns), 1 mV, 1.08 V, first-stage tail at 0.42/0.35

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 3.08 | fails | 3.80 | 2.55 |
| third_direct_mid_latch | 2.95 | fails | 3.62 | 2.47 |

## Noise (mV), input-referred, the noise bench at 1.2 V

| candidate | tt |
|---|---|
| third_direct_mid | 0.411 |
| third_direct_mid_latch | 0.422 |

## Drains at the end of evaluation (V), losing / winning, 1 mV, 1.08 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 0.000 / 0.000 | 0.531 / 0.531 | 0.000 / 0.000 | 0.002 / 0.002 |
| third_direct_mid_latch | 0.000 / 0.000 | 0.531 / 0.531 | 0.000 / 0.000 | 0.002 / 0.002 |

## Energy by supply branch (fJ), 1 mV, 1.2 V

| candidate | corner | clock | first | second | output | bias | pin |
|---|---|---|---|---|---|---|---|
| third_direct_mid | tt | 10.7 | 65.4 | 48.8 | 20.9 | 0.0 | 12.1 |
| third_direct_mid | ss_cold | 9.3 | 56.8 | 59.4 | 19.7 | 0.0 | 10.8 |
| third_direct_mid | ss_hot | 11.2 | 74.0 | 47.1 | 21.5 | 0.0 | 12.4 |
| third_direct_mid | ff_hot | 12.7 | 81.8 | 63.0 | 25.4 | 0.0 | 13.7 |
| third_direct_mid_latch | tt | 10.7 | 65.4 | 52.3 | 20.9 | 0.0 | 12.1 |
| third_direct_mid_latch | ss_cold | 9.3 | 56.8 | 63.3 | 19.7 | 0.0 | 10.8 |
| third_direct_mid_latch | ss_hot | 11.2 | 74.0 | 50.5 | 21.5 | 0.0 | 12.4 |
| third_direct_mid_latch | ff_hot | 12.7 | 81.8 | 69.1 | 25.4 | 0.0 | 13.7 |

## Offset

Budget from the sensitivity to the kit's own threshold term of each group, at tt and 1.2 V, and at ss_hot and 1.0 V. Monte Carlo of 40 samples, seeds 1 to 40, mismatch on every device. A sample whose search ended undecided wider than 1 mV is unresolved and left out of mean and sigma; the last column counts them in the order of the Monte Carlo columns.

| candidate | budget tt 1.2 V | budget ss_hot 1.0 V | MC sigma tt 1.2 V | MC mean tt 1.2 V | MC sigma tt 1.0 V | MC sigma ss_cold 1.2 V | MC sigma ss_cold 1.0 V | MC sigma ss_hot 1.2 V | MC sigma ss_hot 1.0 V | MC sigma ff_hot 1.2 V | MC sigma ff_hot 1.0 V | unresolved samples |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| third_direct_mid | 4.35 | 5.44 | 4.59 | 0.73 | 4.76 | 4.37 | 4.70 | 5.20 | 5.60 | 4.68 | 4.90 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_direct_mid_latch | 4.46 | 5.76 | 4.69 | 0.76 | 4.95 | 4.45 | 4.84 | 5.32 | 5.89 | 4.82 | 5.10 | 0, 0, 0, 0, 0, 0, 0, 0 |

## Largest relative miss

Each binding row's worst figure over its limit: decision time over 3 ns, energy over 150 fJ, the 20 mV decision at 1.0 V over 5 ns, offset sigma over 5 mV, the magnitude of the mean at tt and 1.2 V over 5 mV, and the higher output at the end of reset over VDD/2. A run that failed counts as infinite. Noise over 1 mV at tt and 1.2 V is judged too, and area is not judged on the schematic.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | noise | largest |
|---|---|---|---|---|---|---|---|---|
| third_direct_mid | 1.303 | 1.311 | 1.220 | 1.121 | 0.146 | 0.002 | 0.411 | 1.311 |
| third_direct_mid_latch | 1.250 | 1.352 | 1.164 | 1.179 | 0.152 | 0.002 | 0.422 | 1.352 |

## Largest relative miss of the design targets

The same figures over the design targets where one is set inside the limit: decision time over 2.7 ns, energy over 135 fJ, offset sigma over 4.2 mV and noise over 0.8 mV; the other rows at their limits.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | noise | largest |
|---|---|---|---|---|---|---|---|---|
| third_direct_mid | 1.448 | 1.456 | 1.220 | 1.334 | 0.146 | 0.002 | 0.514 | 1.456 |
| third_direct_mid_latch | 1.389 | 1.503 | 1.164 | 1.403 | 0.152 | 0.002 | 0.527 | 1.503 |

Offset budget of third_direct_mid (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.115 | 2.45 |
| QN/QP | nfet_01v8_lvt | 0.29 | 0.111 | 1.58 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.004 | 0.16 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of third_direct_mid_latch (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.140 | 2.58 |
| QN/QP | nfet_01v8_lvt | 0.29 | 0.118 | 1.68 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.004 | 0.16 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.07 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
