<!-- written by python3 -m phetile.studies.sizing report --candidates first --workers 3 --out runs/sizing_tables.md; edit the generator, not this file -->

## Sizes (W/L in um, fingers after x)

| device | start | lean | fast | frugal | balanced | late_tail | pmos_trigger | pmos_pair | pmos_fast | chosen | balanced_2ff |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pair | 1.5/0.6 x2 | 1.5/0.6 x2 | 3/0.6 x2 | 1.5/0.6 x2 | 1.5/0.6 x2 | 1.5/0.8 x2 | 2/0.6 x2 | 3/0.35 x2 | 4/0.35 x2 | 1.5/0.6 x2 | 1.5/0.6 x2 |
| tail | 4/0.35 x2 | 1/0.35 | 2/0.35 | 1/0.35 | 2/0.35 | 2/0.35 | 4/0.35 x2 | 4/0.35 x2 | 8/0.35 x4 | 2/0.35 | 2/0.35 |
| reset | 1/0.35 | 0.42/0.5 | 0.84/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.35 | 0.42/0.5 | 0.42/0.35 | 0.42/0.35 | 0.42/0.5 | 0.42/0.5 |
| latch_tail | 2/0.35 x2 | 1/0.35 | 1/0.35 | 0.42/0.35 | 1/0.35 | 2/0.35 x2 | - | - | - | 2/0.35 x2 | 1/0.35 |
| trigger | - | - | - | - | - | - | 0.84/0.35 | 1.5/0.35 | 3/0.35 x2 | - | - |
| latch_p | 2/0.35 x2 | 0.84/0.5 | 2/0.35 x2 | 2/0.35 x2 | 2/0.35 x2 | 0.84/0.35 | 0.84/0.35 | 0.42/0.35 | 0.42/0.35 | 2/0.35 x2 | 2/0.35 x2 |
| latch_n | 1/0.35 | 0.42/0.35 | 0.84/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| release | 1/0.35 | 0.42/0.35 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.35 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.84/0.35 | 0.42/0.5 |
| clock_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/1 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| clock_p | 0.84/0.35 | 0.84/0.5 | 0.84/0.35 | 0.84/0.5 | 0.84/0.35 | 0.42/0.5 | 0.84/0.35 | 0.42/0.35 | 0.84/0.35 | 0.84/0.5 | 0.84/0.35 |
| driver_n | 1/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.84/0.35 | 0.84/0.35 | 0.42/0.35 | 0.42/0.35 |
| driver_p | 2/0.35 x2 | 1/0.35 | 1/0.35 | 1/0.35 | 2/0.35 x2 | 1/0.35 | 1/0.35 | 1/0.35 | 2/0.35 x2 | 1/0.35 | 2/0.35 x2 |
| sense_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | - | - | 0.42/0.35 | 0.42/0.35 |
| sense_p | 1.26/0.35 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.35 | 0.84/0.5 | 0.84/0.35 | - | - | 1.26/0.35 | 0.84/0.35 |
| output_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.84/0.35 | 0.84/0.35 | 0.42/0.35 | 0.42/0.35 |
| output_p | 0.84/0.35 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.35 | 0.84/0.35 | 0.84/0.5 | 0.84/0.5 |
| bias_stack | - | - | - | - | - | - | - | - | - | - | - |
| bias_p | - | - | - | - | - | - | - | - | - | - | - |
| bias_n | - | - | - | - | - | - | - | - | - | - | - |
| bias_cap | - | - | - | - | - | - | - | - | - | - | - |
| limit_n | - | - | - | - | - | - | - | - | - | - | - |
| limit_p | - | - | - | - | - | - | - | - | - | - | - |
| precharge | - | - | - | - | - | - | - | - | - | - | - |
| keeper | - | - | - | - | - | - | - | - | - | - | - |
| topology | release | release | release | release | release | release_late | pmos_release | pmos_first | pmos_first | release | release |
| wiring on dip, din (fF) | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 2 |

## Decision time (ns), 1 mV, 1.08 V, slower sign

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start | 2.76 | fails | 2.88 | 1.83 |
| lean | 3.75 | fails | 4.12 | 2.61 |
| fast | 2.55 | 4.29 | 2.95 | 1.99 |
| frugal | 3.42 | fails | 3.87 | 2.47 |
| balanced | 2.48 | fails | 2.79 | 1.83 |
| late_tail | 2.92 | fails | 3.28 | 2.13 |
| pmos_trigger | 3.67 | fails | 3.67 | 2.17 |
| pmos_pair | 2.08 | 4.40 | 2.60 | 1.66 |
| pmos_fast | 1.90 | 3.15 | 2.38 | 1.56 |
| chosen | 2.66 | fails | 2.86 | 1.89 |
| balanced_2ff | 2.22 | 4.55 | 2.54 | 1.71 |

## Energy (fJ), 1 mV, 1.2 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start | 207.9 | 238.8 | 208.2 | 269.8 |
| lean | 131.3 | 124.0 | 136.3 | 163.3 |
| fast | 175.1 | 160.0 | 185.9 | 226.8 |
| frugal | 127.5 | 114.6 | 131.8 | 165.8 |
| balanced | 143.7 | 143.6 | 148.1 | 195.1 |
| late_tail | 140.6 | 143.5 | 143.4 | 181.1 |
| pmos_trigger | 127.1 | 108.0 | 139.1 | 183.4 |
| pmos_pair | 134.1 | 104.3 | 154.3 | 223.1 |
| pmos_fast | 181.6 | 139.0 | 208.4 | 290.9 |
| chosen | 186.3 | 210.3 | 187.0 | 228.7 |
| balanced_2ff | 124.9 | 122.6 | 132.0 | 179.3 |

## Decision time (ns) at 20 mV and 1.0 V, nominal devices

| candidate | ss_cold | ss_hot |
|---|---|---|
| start | 13.53 | 3.04 |
| lean | 13.48 | 3.83 |
| fast | 6.21 | 2.99 |
| frugal | 14.00 | 4.04 |
| balanced | 8.95 | 2.78 |
| late_tail | 9.52 | 3.29 |
| pmos_trigger | fails | 3.88 |
| pmos_pair | 5.65 | 2.35 |
| pmos_fast | 3.74 | 2.15 |
| chosen | 11.76 | 3.04 |
| balanced_2ff | 7.16 | 2.55 |

## Higher output at the end of reset (V), after a 20 mV decision, 1.0 V

The 5 ns reset of the 100 MHz clock follows a 20 ns evaluation. The port table has both outputs low in reset, judged here as below VDD/2.

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start | 0.000 | 0.000 | 0.000 | 0.005 |
| lean | 0.000 | 0.000 | 0.000 | 0.001 |
| fast | 0.000 | 0.000 | 0.000 | 0.001 |
| frugal | 0.000 | 0.000 | 0.005 | 0.001 |
| balanced | 0.000 | 0.000 | 0.004 | 0.001 |
| late_tail | 0.000 | 0.000 | 0.000 | 0.001 |
| pmos_trigger | 0.000 | fails | 0.288 | 0.001 |
| pmos_pair | 0.000 | 0.000 | 0.000 | 0.003 |
| pmos_fast | 0.000 | 0.000 | 0.002 | 0.003 |
| chosen | 0.000 | 0.000 | 0.000 | 0.001 |
| balanced_2ff | 0.000 | 0.000 | 0.000 | 0.001 |

## Decision time (ns), 1 mV, 1.08 V, first-stage tail at 0.42/0.35

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| start | 3.91 | fails | 4.37 | 2.75 |
| lean | 4.33 | fails | 4.88 | 3.06 |
| fast | 3.38 | fails | 4.03 | 2.74 |
| frugal | 4.06 | fails | 4.66 | 2.92 |
| balanced | 3.12 | fails | 3.53 | 2.38 |
| late_tail | 3.65 | fails | 4.20 | 2.76 |
| pmos_trigger | fails | fails | fails | 3.25 |
| pmos_pair | 3.93 | fails | 4.70 | 2.65 |
| pmos_fast | 4.09 | fails | fails | 2.86 |
| chosen | 3.52 | fails | 3.95 | 2.55 |
| balanced_2ff | 2.71 | fails | 3.16 | 2.09 |

## Energy by supply branch (fJ), 1 mV, 1.2 V

| candidate | corner | clock | first | second | output | bias |
|---|---|---|---|---|---|---|
| start | tt | 41.5 | 53.9 | 96.8 | 15.8 | 0.0 |
| start | ss_cold | 36.1 | 40.5 | 147.8 | 14.4 | 0.0 |
| start | ss_hot | 43.7 | 58.5 | 88.3 | 17.6 | 0.0 |
| start | ff_hot | 59.9 | 67.6 | 103.7 | 38.5 | 0.0 |
| lean | tt | 18.9 | 45.4 | 50.7 | 16.3 | 0.0 |
| lean | ss_cold | 16.1 | 32.0 | 61.3 | 14.7 | 0.0 |
| lean | ss_hot | 19.9 | 49.5 | 48.8 | 18.1 | 0.0 |
| lean | ff_hot | 27.2 | 52.3 | 57.7 | 26.1 | 0.0 |
| fast | tt | 25.6 | 72.5 | 60.8 | 16.2 | 0.0 |
| fast | ss_cold | 22.0 | 62.6 | 60.7 | 14.7 | 0.0 |
| fast | ss_hot | 27.0 | 80.8 | 60.4 | 17.7 | 0.0 |
| fast | ff_hot | 37.5 | 85.5 | 78.1 | 25.7 | 0.0 |
| frugal | tt | 17.2 | 46.4 | 47.8 | 16.1 | 0.0 |
| frugal | ss_cold | 14.8 | 32.0 | 53.2 | 14.7 | 0.0 |
| frugal | ss_hot | 18.2 | 50.5 | 45.6 | 17.5 | 0.0 |
| frugal | ff_hot | 25.0 | 53.3 | 60.7 | 26.8 | 0.0 |
| balanced | tt | 25.7 | 47.5 | 54.1 | 16.4 | 0.0 |
| balanced | ss_cold | 22.2 | 36.8 | 70.0 | 14.7 | 0.0 |
| balanced | ss_hot | 27.2 | 51.6 | 50.6 | 18.6 | 0.0 |
| balanced | ff_hot | 41.3 | 54.6 | 66.5 | 32.6 | 0.0 |
| late_tail | tt | 32.0 | 50.2 | 42.3 | 16.2 | 0.0 |
| late_tail | ss_cold | 28.1 | 39.4 | 61.2 | 14.8 | 0.0 |
| late_tail | ss_hot | 33.4 | 55.1 | 37.0 | 17.9 | 0.0 |
| late_tail | ff_hot | 41.6 | 63.1 | 51.0 | 25.4 | 0.0 |
| pmos_trigger | tt | 26.0 | 61.7 | 22.2 | 17.1 | 0.0 |
| pmos_trigger | ss_cold | 23.3 | 53.1 | 17.0 | 14.6 | 0.0 |
| pmos_trigger | ss_hot | 27.1 | 67.3 | 25.3 | 19.4 | 0.0 |
| pmos_trigger | ff_hot | 36.8 | 72.2 | 42.5 | 32.0 | 0.0 |
| pmos_pair | tt | 30.3 | 69.4 | 21.8 | 12.6 | 0.0 |
| pmos_pair | ss_cold | 26.0 | 51.2 | 17.7 | 9.3 | 0.0 |
| pmos_pair | ss_hot | 32.0 | 79.3 | 24.8 | 18.2 | 0.0 |
| pmos_pair | ff_hot | 45.5 | 104.9 | 35.0 | 37.8 | 0.0 |
| pmos_fast | tt | 46.9 | 98.0 | 24.0 | 12.8 | 0.0 |
| pmos_fast | ss_cold | 39.4 | 70.6 | 19.7 | 9.3 | 0.0 |
| pmos_fast | ss_hot | 49.8 | 112.5 | 27.2 | 18.9 | 0.0 |
| pmos_fast | ff_hot | 71.1 | 144.9 | 37.6 | 37.3 | 0.0 |
| chosen | tt | 25.4 | 49.3 | 95.0 | 16.7 | 0.0 |
| chosen | ss_cold | 21.8 | 37.1 | 136.2 | 15.2 | 0.0 |
| chosen | ss_hot | 26.6 | 53.5 | 88.5 | 18.4 | 0.0 |
| chosen | ff_hot | 34.7 | 56.6 | 105.5 | 31.9 | 0.0 |
| balanced_2ff | tt | 25.7 | 34.9 | 47.6 | 16.6 | 0.0 |
| balanced_2ff | ss_cold | 22.2 | 29.5 | 56.2 | 14.7 | 0.0 |
| balanced_2ff | ss_hot | 27.2 | 39.2 | 46.6 | 19.0 | 0.0 |
| balanced_2ff | ff_hot | 41.3 | 41.9 | 62.7 | 33.4 | 0.0 |

## Offset

Budget from the sensitivity to the kit's own threshold term of each group, at tt and 1.2 V. Monte Carlo of 40 samples, seeds 1 to 40, mismatch on every device. A sample whose search ended undecided wider than 1 mV is unresolved and left out of mean and sigma; the last column counts them in the order of the Monte Carlo columns.

| candidate | budget tt 1.2 V | MC sigma tt 1.2 V | MC mean tt 1.2 V | MC sigma tt 1.0 V | MC sigma ss_cold 1.0 V | MC sigma ff_hot 1.0 V | unresolved samples |
|---|---|---|---|---|---|---|---|
| start | 4.89 | 4.13 | -0.42 | 4.14 | 3.88 | 4.54 | 0, 0, 12, 0 |
| lean | 5.42 | 4.59 | -0.28 | 4.58 | 4.02 | 4.88 | 0, 0, 21, 0 |
| fast | 10.91 | 10.04 | 1.17 | 9.99 | 9.23 | 10.25 | 0, 0, 0, 0 |
| frugal | 8.49 | 7.58 | 0.39 | 7.08 | 5.67 | 7.72 | 0, 0, 22, 0 |
| balanced | 12.25 | 11.15 | 1.13 | 13.88 | 11.90 | 10.70 | 0, 0, 0, 0 |
| late_tail | 6.25 | 5.41 | -0.90 | 5.47 | 5.63 | 5.64 | 0, 0, 0, 0 |
| pmos_trigger | 3.87 | 3.43 | -0.75 | 3.47 | no value | 3.62 | 0, 0, 40, 0 |
| pmos_pair | 6.82 | 6.23 | 0.42 | 6.37 | 6.41 | 7.97 | 0, 0, 0, 0 |
| pmos_fast | 5.95 | 5.33 | 0.28 | 5.43 | 5.41 | 7.48 | 0, 0, 0, 0 |
| chosen | 5.17 | 4.37 | -0.32 | 4.56 | 4.46 | 4.74 | 0, 0, 0, 0 |
| balanced_2ff | 10.19 | 9.20 | 0.72 | 9.29 | 9.15 | 9.16 | 0, 0, 0, 0 |

## Largest relative miss

Each binding row's worst figure over its limit: decision time over 3 ns, energy over 150 fJ, the 20 mV decision at 1.0 V over 5 ns, offset sigma over 5 mV, the magnitude of the mean at tt and 1.2 V over 5 mV, and the higher output at the end of reset over VDD/2. A run that failed counts as infinite. Noise and area are not judged on the schematic.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | largest |
|---|---|---|---|---|---|---|---|
| pmos_pair | 1.468 | 1.488 | 1.130 | 1.595 | 0.083 | 0.005 | 1.595 |
| balanced_2ff | 1.517 | 1.195 | 1.431 | 1.858 | 0.145 | 0.002 | 1.858 |
| pmos_fast | 1.050 | 1.939 | 0.747 | 1.497 | 0.056 | 0.005 | 1.939 |
| fast | 1.430 | 1.512 | 1.243 | 2.050 | 0.234 | 0.002 | 2.050 |
| start | inf | 1.799 | 2.706 | 0.909 | 0.083 | 0.010 | inf |
| lean | inf | 1.089 | 2.697 | 0.976 | 0.056 | 0.002 | inf |
| frugal | inf | 1.106 | 2.800 | 1.544 | 0.079 | 0.010 | inf |
| balanced | inf | 1.301 | 1.789 | 2.776 | 0.226 | 0.008 | inf |
| late_tail | inf | 1.207 | 1.904 | 1.128 | 0.181 | 0.002 | inf |
| pmos_trigger | inf | 1.223 | inf | inf | 0.150 | inf | inf |
| chosen | inf | 1.525 | 2.352 | 0.948 | 0.065 | 0.002 | inf |

Offset budget of start (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 3.60 | 0.981 | 3.99 |
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.125 | 2.31 |
| QN/QP | nfet_01v8_lvt | 0.35 | 0.126 | 1.65 |
| RN/RP | pfet_01v8_lvt | 0.35 | -0.002 | 0.05 |
| LNN/LNP | nfet_01v8_lvt | 0.35 | 0.002 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.29 | 0.000 | 0.01 |
| SNP/SPP | pfet_01v8_lvt | 0.44 | -0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.29 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.35 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 1.40 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of lean (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 3.60 | 0.982 | 3.99 |
| LPN/LPP | pfet_01v8_lvt | 0.42 | 0.119 | 2.82 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.116 | 2.34 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.006 | 0.22 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.005 | 0.09 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.35 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.35 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |

Offset budget of fast (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.531 | 9.78 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.231 | 3.89 |
| A/B | nfet_01v8_lvt | 7.20 | 0.992 | 2.85 |
| RN/RP | pfet_01v8_lvt | 0.42 | -0.009 | 0.22 |
| LNN/LNP | nfet_01v8_lvt | 0.29 | 0.004 | 0.06 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.04 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.002 | 0.04 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.29 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.35 | 0.000 | 0.01 |
| T2 | pfet_01v8_lvt | 0.35 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of frugal (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.382 | 7.03 |
| A/B | nfet_01v8_lvt | 3.60 | 0.981 | 3.99 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.152 | 2.56 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.008 | 0.28 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.001 | 0.02 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.35 | 0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.35 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.15 | 0.000 | 0.00 |

Offset budget of balanced (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.578 | 10.65 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.270 | 4.55 |
| A/B | nfet_01v8_lvt | 3.60 | 0.980 | 3.99 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.014 | 0.46 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.002 | 0.04 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| SNP/SPP | pfet_01v8_lvt | 0.29 | -0.001 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.29 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |

Offset budget of late_tail (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.29 | 0.147 | 4.19 |
| A/B | nfet_01v8_lvt | 4.80 | 0.988 | 3.48 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.152 | 3.06 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.002 | 0.04 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| RN/RP | pfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| T2 | pfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.42 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |
| CK3P | pfet_01v8_lvt | 0.21 | 0.000 | 0.00 |

Offset budget of pmos_trigger (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 4.80 | 0.987 | 3.48 |
| IN/IP | pfet_01v8_lvt | 0.29 | 0.052 | 1.49 |
| LPN/LPP | pfet_01v8_lvt | 0.29 | 0.026 | 0.75 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.013 | 0.27 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.009 | 0.15 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.003 | 0.09 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.29 | -0.002 | 0.04 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 1.40 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.29 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |

Offset budget of pmos_pair (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | pfet_01v8_lvt | 4.20 | 0.833 | 6.26 |
| IN/IP | nfet_01v8_lvt | 0.53 | -0.191 | 2.03 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | -0.085 | 1.71 |
| QN/QP | pfet_01v8_lvt | 0.21 | -0.014 | 0.46 |
| LPN/LPP | pfet_01v8_lvt | 0.15 | -0.003 | 0.13 |
| ONP/OPP | pfet_01v8_lvt | 0.29 | -0.005 | 0.13 |
| RN/RP | nfet_01v8_lvt | 0.15 | -0.001 | 0.02 |
| ONN/OPN | nfet_01v8_lvt | 0.29 | 0.001 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.29 | 0.000 | 0.00 |
| T1 | pfet_01v8_lvt | 1.40 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3P | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |

Offset budget of pmos_fast (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | pfet_01v8_lvt | 5.60 | 0.791 | 5.15 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | -0.120 | 2.41 |
| IN/IP | nfet_01v8_lvt | 1.05 | -0.221 | 1.67 |
| QN/QP | pfet_01v8_lvt | 0.21 | -0.015 | 0.51 |
| ONP/OPP | pfet_01v8_lvt | 0.29 | -0.005 | 0.16 |
| LPN/LPP | pfet_01v8_lvt | 0.15 | -0.003 | 0.13 |
| ONN/OPN | nfet_01v8_lvt | 0.29 | 0.002 | 0.02 |
| RN/RP | nfet_01v8_lvt | 0.15 | -0.001 | 0.02 |
| CK1P | pfet_01v8_lvt | 0.29 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.29 | 0.000 | 0.01 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.29 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3P | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T1 | pfet_01v8_lvt | 2.80 | 0.000 | 0.00 |

Offset budget of chosen (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 3.60 | 0.981 | 3.99 |
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.144 | 2.65 |
| QN/QP | nfet_01v8_lvt | 0.29 | 0.137 | 1.95 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.007 | 0.23 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| SNP/SPP | pfet_01v8_lvt | 0.44 | -0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.35 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of balanced_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.474 | 8.72 |
| A/B | nfet_01v8_lvt | 3.60 | 0.980 | 3.99 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.203 | 3.41 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.012 | 0.39 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.005 | 0.09 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.04 |
| SNP/SPP | pfet_01v8_lvt | 0.29 | -0.001 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.29 | -0.000 | 0.01 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |
