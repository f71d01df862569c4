<!-- written by python3 -m phetile.studies.sizing report --candidates third_direct_mid,third_direct_mid_layout --every-corner --noise-corners --workers 8 --out runs/sizing_third_chosen_tables.md; edit the generator, not this file -->

## Sizes (W/L in um, fingers after x)

| device | third_direct_mid | third_direct_mid_layout |
|---|---|---|
| pair | 4/0.35 x2 | 4/0.35 x2 |
| tail | 2/0.35 | 2/0.35 |
| reset | 0.42/0.35 | 0.42/0.35 |
| latch_tail | 2/0.35 | 2/0.35 |
| trigger | - | - |
| latch_p | 1.5/0.35 | 1.5/0.35 |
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
| wiring on dip, din (fF) | 3 | 11.521 |

## Decision time (ns), 1 mV, 1.08 V, slower sign

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 2.22 | 3.91 | 2.71 | 1.85 |
| third_direct_mid_layout | 3.13 | fails | 3.82 | 2.55 |

## Energy (fJ), 1 mV, 1.2 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 157.9 | 156.0 | 166.2 | 196.6 |
| third_direct_mid_layout | 214.0 | 216.8 | 220.0 | 253.1 |

## Decision time (ns) at 20 mV and 1.0 V, nominal devices

| candidate | ss_cold | ss_hot |
|---|---|---|
| third_direct_mid | 6.10 | 2.30 |
| third_direct_mid_layout | 8.97 | 3.10 |

## Higher output at the end of reset (V), after a 20 mV decision, 1.0 V

The 5 ns reset of the 100 MHz clock follows a 20 ns evaluation. The port table has both outputs low in reset, judged here as below VDD/2.

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 0.000 | 0.000 | 0.000 | 0.001 |
| third_direct_mid_layout | 0.000 | 0.015 | 0.507 | 0.001 |

## Decision time (ns), 1 mV, 1.08 V, first-stage tail at 0.42/0.35

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 3.08 | fails | 3.80 | 2.55 |
| third_direct_mid_layout | 4.33 | fails | fails | 3.55 |

## Noise (mV), input-referred, the noise bench at 1.2 V

| candidate | tt |
|---|---|
| third_direct_mid | 0.411 |
| third_direct_mid_layout | 0.312 |

## Noise (mV), input-referred, the noise bench at 1.0 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 0.469 | fails | 0.619 | 0.509 |
| third_direct_mid_layout | 0.396 | fails | 0.495 | 0.496 |

## Drains at the end of evaluation (V), losing / winning, 1 mV, 1.08 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| third_direct_mid | 0.000 / 0.000 | 0.531 / 0.531 | 0.000 / 0.000 | 0.002 / 0.002 |
| third_direct_mid_layout | 0.002 / 0.002 | 0.734 / 0.731 | 0.001 / 0.001 | 0.002 / 0.002 |

## Energy by supply branch (fJ), 1 mV, 1.2 V

| candidate | corner | clock | first | second | output | bias | pin |
|---|---|---|---|---|---|---|---|
| third_direct_mid | tt | 10.7 | 65.4 | 48.8 | 20.9 | 0.0 | 12.1 |
| third_direct_mid | ss_cold | 9.3 | 56.8 | 59.4 | 19.7 | 0.0 | 10.8 |
| third_direct_mid | ss_hot | 11.2 | 74.0 | 47.1 | 21.5 | 0.0 | 12.4 |
| third_direct_mid | ff_hot | 12.7 | 81.8 | 63.0 | 25.4 | 0.0 | 13.7 |
| third_direct_mid_layout | tt | 13.6 | 91.7 | 70.0 | 26.5 | 0.0 | 12.1 |
| third_direct_mid_layout | ss_cold | 12.2 | 81.2 | 87.3 | 25.3 | 0.0 | 10.8 |
| third_direct_mid_layout | ss_hot | 14.1 | 100.5 | 65.8 | 27.2 | 0.0 | 12.4 |
| third_direct_mid_layout | ff_hot | 15.6 | 109.1 | 83.3 | 31.4 | 0.0 | 13.7 |

## Offset

Budget from the sensitivity to the kit's own threshold term of each group, at tt and 1.2 V, and at ss_hot and 1.0 V. Monte Carlo of 40 samples, seeds 1 to 40, mismatch on every device. A sample whose search ended undecided wider than 1 mV is unresolved and left out of mean and sigma; the last column counts them in the order of the Monte Carlo columns.

| candidate | budget tt 1.2 V | budget ss_hot 1.0 V | MC sigma tt 1.2 V | MC mean tt 1.2 V | MC sigma tt 1.0 V | MC sigma ss_cold 1.2 V | MC sigma ss_cold 1.0 V | MC sigma ss_hot 1.2 V | MC sigma ss_hot 1.0 V | MC sigma ff_hot 1.2 V | MC sigma ff_hot 1.0 V | unresolved samples |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| third_direct_mid | 4.35 | 5.44 | 4.59 | 0.73 | 4.76 | 4.37 | 4.70 | 5.20 | 5.60 | 4.68 | 4.90 | 0, 0, 0, 0, 0, 0, 0, 0 |
| third_direct_mid_layout | 4.53 | 6.00 | 4.76 | 0.61 | 5.09 | 4.51 | 4.93 | 5.45 | 6.13 | 4.86 | 5.21 | 0, 0, 0, 0, 0, 0, 0, 0 |

## Largest relative miss

Each binding row's worst figure over its limit: decision time over 3 ns, energy over 150 fJ, the 20 mV decision at 1.0 V over 5 ns, offset sigma over 5 mV, the magnitude of the mean at tt and 1.2 V over 5 mV, and the higher output at the end of reset over VDD/2. A run that failed counts as infinite. Noise over 1 mV at tt and 1.2 V is judged too, and area is not judged on the schematic.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | noise | largest |
|---|---|---|---|---|---|---|---|---|
| third_direct_mid | 1.303 | 1.311 | 1.220 | 1.121 | 0.146 | 0.002 | 0.411 | 1.311 |
| third_direct_mid_layout | inf | 1.687 | 1.793 | 1.225 | 0.122 | 1.015 | 0.312 | inf |

## Largest relative miss of the design targets

The same figures over the design targets where one is set inside the limit: decision time over 2.7 ns, energy over 135 fJ, offset sigma over 4.2 mV and noise over 0.8 mV; the other rows at their limits.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | noise | largest |
|---|---|---|---|---|---|---|---|---|
| third_direct_mid | 1.448 | 1.456 | 1.220 | 1.334 | 0.146 | 0.002 | 0.514 | 1.456 |
| third_direct_mid_layout | inf | 1.875 | 1.793 | 1.459 | 0.122 | 1.015 | 0.391 | inf |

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

Offset budget of third_direct_mid_layout (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.124 | 2.63 |
| QN/QP | nfet_01v8_lvt | 0.29 | 0.124 | 1.76 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.003 | 0.12 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.29 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
