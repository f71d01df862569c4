<!-- written by python3 -m phetile.studies.sizing report --workers 6 --out runs/sizing_tables.md; edit the generator, not this file -->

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
| start | fails | 2.98 |
| lean | fails | 3.69 |
| fast | fails | 2.87 |
| frugal | fails | 3.91 |
| balanced | fails | 2.69 |
| late_tail | fails | 3.17 |
| pmos_trigger | fails | 3.73 |
| pmos_pair | fails | 2.33 |
| pmos_fast | 3.70 | 2.12 |
| chosen | fails | 2.91 |
| balanced_2ff | fails | 2.46 |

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

## Energy at ff_hot by supply branch (fJ)

| candidate | clock | first | second | output |
|---|---|---|---|---|
| start | 59.9 | 67.6 | 103.7 | 38.5 |
| lean | 27.2 | 52.3 | 57.7 | 26.1 |
| fast | 37.5 | 85.5 | 78.1 | 25.7 |
| frugal | 25.0 | 53.3 | 60.7 | 26.8 |
| balanced | 41.3 | 54.6 | 66.5 | 32.6 |
| late_tail | 41.6 | 63.1 | 51.0 | 25.4 |
| pmos_trigger | 36.8 | 72.2 | 42.5 | 32.0 |
| pmos_pair | 45.5 | 104.9 | 35.0 | 37.8 |
| pmos_fast | 71.1 | 144.9 | 37.6 | 37.3 |
| chosen | 34.7 | 56.6 | 105.5 | 31.9 |
| balanced_2ff | 41.3 | 41.9 | 62.7 | 33.4 |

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
