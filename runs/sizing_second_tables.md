<!-- written by python3 -m phetile.studies.sizing report --candidates second --workers 5 --out runs/sizing_second_tables.md; edit the generator, not this file -->

## Sizes (W/L in um, fingers after x)

| device | late_start | late_lean | short_pair | second_balanced | second_offset | second_leakage | second_limited | second_limited_latch | second_keeper | second_reset | second_reset_min | late_reset | late_start_2ff | late_lean_2ff | short_pair_2ff | second_balanced_2ff | second_offset_2ff | second_leakage_2ff | second_limited_2ff | second_limited_latch_2ff | second_keeper_2ff | second_reset_2ff | second_reset_min_2ff | late_reset_2ff |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pair | 3.5/0.35 x2 | 2.5/0.35 x2 | 2.5/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 3.5/0.35 x2 | 3.5/0.35 x2 | 2.5/0.35 x2 | 2.5/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 4/0.35 x2 | 3.5/0.35 x2 |
| tail | 4/0.35 x2 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 4/0.35 x2 | 4/0.35 x2 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 2/0.35 | 4/0.35 x2 |
| reset | 0.42/0.5 | 0.42/0.35 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.5/0.35 | 0.42/0.35 | 0.84/0.5 | 0.42/0.5 | 0.42/0.35 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.5/0.35 | 0.42/0.35 | 0.84/0.5 |
| latch_tail | 2/0.35 x2 | 2/0.35 x2 | 2/0.35 x2 | 1.5/0.35 | 2/0.35 x2 | 2/0.5 x2 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.35 x2 | 2/0.35 x2 | 2/0.35 x2 | 2/0.35 x2 | 1.5/0.35 | 2/0.35 x2 | 2/0.5 x2 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.35 x2 |
| trigger | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| latch_p | 2/0.35 x2 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.35 x2 | 2/0.35 x2 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.35 x2 |
| latch_n | 1/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 1/0.35 | 1/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 1/0.35 |
| release | 0.42/0.5 | 0.42/0.35 | 0.42/0.35 | 0.6/0.35 | 0.84/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.42/0.5 | 0.42/0.5 | 0.42/0.35 | 0.42/0.35 | 0.6/0.35 | 0.84/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.6/0.35 | 0.42/0.5 |
| clock_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| clock_p | 0.84/0.5 | 0.84/0.35 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.35 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 |
| driver_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| driver_p | 1/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.5 x2 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1/0.35 | 1/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 2/0.5 x2 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1.5/0.35 | 1/0.35 |
| sense_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| sense_p | 0.84/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.84/0.5 | 0.84/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.42/0.5 | 0.84/0.5 |
| output_n | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 | 0.42/0.35 |
| output_p | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 | 0.84/0.5 |
| bias_stack | - | - | - | - | - | - | 0.42/8 | 0.42/8 | - | - | - | - | - | - | - | - | - | - | 0.42/8 | 0.42/8 | - | - | - | - |
| bias_p | - | - | - | - | - | - | 0.42/2 | 0.42/2 | - | - | - | - | - | - | - | - | - | - | 0.42/2 | 0.42/2 | - | - | - | - |
| bias_n | - | - | - | - | - | - | 0.42/1 | 0.42/1 | - | - | - | - | - | - | - | - | - | - | 0.42/1 | 0.42/1 | - | - | - | - |
| bias_cap | - | - | - | - | - | - | 2/2 | 2/2 | - | - | - | - | - | - | - | - | - | - | 2/2 | 2/2 | - | - | - | - |
| limit_n | - | - | - | - | - | - | 8/0.35 x4 | - | - | - | - | - | - | - | - | - | - | - | 8/0.35 x4 | - | - | - | - | - |
| limit_p | - | - | - | - | - | - | 8/0.35 x4 | 8/0.35 x4 | - | - | - | - | - | - | - | - | - | - | 8/0.35 x4 | 8/0.35 x4 | - | - | - | - |
| precharge | - | - | - | - | - | - | - | - | 0.42/0.35 | - | - | - | - | - | - | - | - | - | - | - | 0.42/0.35 | - | - | - |
| keeper | - | - | - | - | - | - | - | - | 0.42/0.5 | - | - | - | - | - | - | - | - | - | - | - | 0.42/0.5 | - | - | - |
| topology | release_late | release_late | release | release | release | release | limited | limited_latch | keeper | release | release | release_late | release_late | release_late | release | release | release | release | limited | limited_latch | keeper | release | release | release_late |
| wiring on dip, din (fF) | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 6.35 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |

## Decision time (ns), 1 mV, 1.08 V, slower sign

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| late_start | 2.24 | 3.60 | fails | 1.68 |
| late_lean | 2.03 | 4.12 | 2.33 | 1.50 |
| short_pair | 2.08 | 4.16 | 2.45 | 1.55 |
| second_balanced | 2.17 | 4.12 | 2.72 | 1.66 |
| second_offset | 2.33 | 4.67 | 2.79 | 1.72 |
| second_leakage | 2.38 | 4.41 | fails | 1.84 |
| second_limited | 3.83 | fails | 4.57 | 3.32 |
| second_limited_latch | 2.30 | 4.36 | 2.82 | 1.79 |
| second_keeper | 2.30 | 4.23 | fails | 1.79 |
| second_reset | 2.18 | 4.17 | 2.52 | 1.66 |
| second_reset_min | 2.17 | 4.14 | 2.51 | 1.65 |
| late_reset | 2.31 | 3.76 | 2.68 | 1.73 |
| late_start_2ff | 2.13 | 3.30 | fails | 1.65 |
| late_lean_2ff | 1.88 | 3.48 | 2.21 | 1.42 |
| short_pair_2ff | 1.92 | 3.54 | 2.26 | 1.46 |
| second_balanced_2ff | 2.03 | 3.58 | 2.43 | 1.58 |
| second_offset_2ff | 2.17 | 4.02 | 2.57 | 1.63 |
| second_leakage_2ff | 2.23 | 3.84 | 2.71 | 1.76 |
| second_limited_2ff | 3.43 | fails | 4.16 | 2.96 |
| second_limited_latch_2ff | 2.15 | 3.76 | 2.58 | 1.71 |
| second_keeper_2ff | 2.17 | 3.68 | fails | 1.71 |
| second_reset_2ff | 2.04 | 3.60 | 2.41 | 1.58 |
| second_reset_min_2ff | 2.03 | 3.58 | 2.39 | 1.57 |
| late_reset_2ff | 2.20 | 3.46 | 2.61 | 1.70 |

## Energy (fJ), 1 mV, 1.2 V

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| late_start | 166.7 | 157.2 | 175.8 | 218.0 |
| late_lean | 143.2 | 147.1 | 148.6 | 195.4 |
| short_pair | 151.7 | 153.9 | 156.5 | 193.3 |
| second_balanced | 170.8 | 163.3 | 178.9 | 214.0 |
| second_offset | 177.0 | 171.3 | 184.8 | 218.9 |
| second_leakage | 176.5 | 166.6 | 184.9 | 216.0 |
| second_limited | 228.7 | 198.9 | 224.7 | 278.7 |
| second_limited_latch | 179.9 | 169.4 | 183.4 | 222.6 |
| second_keeper | 177.9 | 168.6 | 185.9 | 222.3 |
| second_reset | 171.0 | 164.4 | 181.2 | 219.3 |
| second_reset_min | 169.7 | 163.2 | 179.6 | 217.3 |
| late_reset | 172.8 | 163.9 | 183.8 | 225.8 |
| late_start_2ff | 151.4 | 138.9 | 163.4 | 205.0 |
| late_lean_2ff | 125.1 | 123.2 | 132.8 | 180.5 |
| short_pair_2ff | 133.7 | 130.2 | 140.7 | 177.8 |
| second_balanced_2ff | 153.5 | 143.3 | 164.0 | 198.4 |
| second_offset_2ff | 158.9 | 150.3 | 169.3 | 202.4 |
| second_leakage_2ff | 159.5 | 147.2 | 170.3 | 200.5 |
| second_limited_2ff | 206.2 | 182.7 | 209.1 | 254.9 |
| second_limited_latch_2ff | 163.3 | 150.3 | 169.0 | 207.6 |
| second_keeper_2ff | 160.6 | 148.6 | 171.3 | 206.6 |
| second_reset_2ff | 153.5 | 143.7 | 164.9 | 203.5 |
| second_reset_min_2ff | 152.2 | 142.5 | 163.5 | 201.7 |
| late_reset_2ff | 157.0 | 144.8 | 169.6 | 212.2 |

## Decision time (ns) at 20 mV and 1.0 V, nominal devices

| candidate | ss_cold | ss_hot |
|---|---|---|
| late_start | 4.82 | 2.58 |
| late_lean | 6.35 | 2.30 |
| short_pair | 6.42 | 2.38 |
| second_balanced | 6.56 | 2.57 |
| second_offset | 7.70 | 2.73 |
| second_leakage | 7.09 | 2.89 |
| second_limited | 9.75 | 5.10 |
| second_limited_latch | 7.03 | 2.73 |
| second_keeper | 6.75 | 2.74 |
| second_reset | 6.60 | 2.57 |
| second_reset_min | 6.56 | 2.56 |
| late_reset | 5.11 | 2.67 |
| late_start_2ff | 4.43 | 2.49 |
| late_lean_2ff | 5.29 | 2.15 |
| short_pair_2ff | 5.36 | 2.23 |
| second_balanced_2ff | 5.57 | 2.42 |
| second_offset_2ff | 6.46 | 2.55 |
| second_leakage_2ff | 6.02 | 2.73 |
| second_limited_2ff | 8.30 | 4.67 |
| second_limited_latch_2ff | 5.92 | 2.57 |
| second_keeper_2ff | 5.73 | 2.59 |
| second_reset_2ff | 5.60 | 2.42 |
| second_reset_min_2ff | 5.56 | 2.41 |
| late_reset_2ff | 4.71 | 2.58 |

## Higher output at the end of reset (V), after a 20 mV decision, 1.0 V

The 5 ns reset of the 100 MHz clock follows a 20 ns evaluation. The port table has both outputs low in reset, judged here as below VDD/2.

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| late_start | 0.000 | 1.035 | 1.000 | 0.001 |
| late_lean | 0.000 | 0.000 | 0.000 | 0.001 |
| short_pair | 0.000 | 0.001 | 1.041 | 0.001 |
| second_balanced | 0.000 | 1.037 | 1.005 | 0.001 |
| second_offset | 0.000 | 1.061 | 1.029 | 0.001 |
| second_leakage | 0.001 | 0.997 | 0.999 | 0.001 |
| second_limited | 0.000 | 0.008 | 1.002 | 0.001 |
| second_limited_latch | 0.000 | 1.037 | 1.004 | 0.001 |
| second_keeper | 0.179 | 1.011 | 1.000 | 0.001 |
| second_reset | 0.000 | 0.000 | 0.000 | 0.001 |
| second_reset_min | 0.000 | 0.000 | 0.017 | 0.001 |
| late_reset | 0.000 | 0.000 | 0.011 | 0.001 |
| late_start_2ff | 0.000 | 1.066 | 1.018 | 0.001 |
| late_lean_2ff | 0.000 | 0.000 | 0.000 | 0.001 |
| short_pair_2ff | 0.000 | 0.001 | 0.060 | 0.001 |
| second_balanced_2ff | 0.000 | 1.055 | 1.050 | 0.001 |
| second_offset_2ff | 0.000 | 1.064 | 0.870 | 0.001 |
| second_leakage_2ff | 0.000 | 1.007 | 1.032 | 0.001 |
| second_limited_2ff | 0.000 | 0.024 | 1.071 | 0.001 |
| second_limited_latch_2ff | 0.000 | 1.054 | 1.055 | 0.001 |
| second_keeper_2ff | 0.001 | 1.015 | 1.027 | 0.001 |
| second_reset_2ff | 0.000 | 0.000 | 0.000 | 0.001 |
| second_reset_min_2ff | 0.000 | 0.000 | 0.000 | 0.001 |
| late_reset_2ff | 0.000 | 0.000 | 0.001 | 0.001 |

## Decision time (ns), 1 mV, 1.08 V, first-stage tail at 0.42/0.35

| candidate | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| late_start | 2.77 | 4.25 | 3.55 | 2.24 |
| late_lean | 2.63 | 4.97 | 3.07 | 2.08 |
| short_pair | 2.68 | fails | 3.14 | 2.11 |
| second_balanced | 3.13 | fails | 3.73 | 2.46 |
| second_offset | 3.45 | fails | 4.12 | 2.60 |
| second_leakage | 3.35 | fails | 4.02 | 2.63 |
| second_limited | 4.27 | fails | fails | 3.57 |
| second_limited_latch | 3.32 | fails | 3.98 | 2.62 |
| second_keeper | 3.25 | fails | 3.90 | 2.57 |
| second_reset | 3.14 | fails | 3.76 | 2.47 |
| second_reset_min | 3.12 | fails | 3.72 | 2.46 |
| late_reset | 2.92 | 4.52 | 3.51 | 2.37 |
| late_start_2ff | 2.60 | 3.90 | 3.21 | 2.07 |
| late_lean_2ff | 2.35 | 4.17 | 2.81 | 1.83 |
| short_pair_2ff | 2.40 | 4.22 | 2.87 | 1.88 |
| second_balanced_2ff | 2.80 | 4.78 | 3.40 | 2.21 |
| second_offset_2ff | 3.05 | fails | 3.72 | 2.33 |
| second_leakage_2ff | 2.99 | fails | 3.66 | 2.38 |
| second_limited_2ff | 3.74 | fails | 4.52 | 3.13 |
| second_limited_latch_2ff | 2.95 | fails | 3.61 | 2.35 |
| second_keeper_2ff | 2.91 | 4.91 | 3.57 | 2.33 |
| second_reset_2ff | 2.81 | 4.82 | 3.42 | 2.22 |
| second_reset_min_2ff | 2.78 | 4.78 | 3.39 | 2.20 |
| late_reset_2ff | 2.74 | 4.16 | 3.33 | 2.18 |

## Energy by supply branch (fJ), 1 mV, 1.2 V

| candidate | corner | clock | first | second | output | bias |
|---|---|---|---|---|---|---|
| late_start | tt | 39.0 | 67.2 | 44.0 | 16.5 | 0.0 |
| late_start | ss_cold | 34.0 | 59.4 | 49.1 | 14.7 | 0.0 |
| late_start | ss_hot | 40.8 | 73.8 | 43.1 | 18.1 | 0.0 |
| late_start | ff_hot | 51.0 | 77.6 | 62.7 | 26.8 | 0.0 |
| late_lean | tt | 32.7 | 53.1 | 41.8 | 15.6 | 0.0 |
| late_lean | ss_cold | 28.2 | 47.5 | 57.1 | 14.4 | 0.0 |
| late_lean | ss_hot | 34.6 | 58.3 | 38.7 | 17.0 | 0.0 |
| late_lean | ff_hot | 51.1 | 65.3 | 54.8 | 24.2 | 0.0 |
| short_pair | tt | 27.3 | 53.1 | 55.7 | 15.5 | 0.0 |
| short_pair | ss_cold | 23.4 | 47.5 | 68.7 | 14.4 | 0.0 |
| short_pair | ss_hot | 28.9 | 58.1 | 52.7 | 16.8 | 0.0 |
| short_pair | ff_hot | 38.9 | 60.5 | 70.0 | 23.9 | 0.0 |
| second_balanced | tt | 25.8 | 71.8 | 57.7 | 15.5 | 0.0 |
| second_balanced | ss_cold | 22.2 | 63.4 | 63.3 | 14.4 | 0.0 |
| second_balanced | ss_hot | 27.3 | 79.1 | 56.1 | 16.5 | 0.0 |
| second_balanced | ff_hot | 36.9 | 82.9 | 71.2 | 23.1 | 0.0 |
| second_offset | tt | 27.3 | 73.4 | 60.7 | 15.5 | 0.0 |
| second_offset | ss_cold | 23.4 | 64.8 | 68.8 | 14.4 | 0.0 |
| second_offset | ss_hot | 28.8 | 80.5 | 59.1 | 16.4 | 0.0 |
| second_offset | ff_hot | 38.9 | 84.6 | 73.3 | 22.2 | 0.0 |
| second_leakage | tt | 33.0 | 71.7 | 56.2 | 15.5 | 0.0 |
| second_leakage | ss_cold | 27.9 | 63.3 | 61.0 | 14.4 | 0.0 |
| second_leakage | ss_hot | 35.1 | 78.9 | 54.5 | 16.5 | 0.0 |
| second_leakage | ff_hot | 42.7 | 82.7 | 67.5 | 23.0 | 0.0 |
| second_limited | tt | 25.6 | 69.1 | 103.5 | 15.5 | 15.1 |
| second_limited | ss_cold | 22.0 | 46.0 | 103.9 | 14.4 | 12.7 |
| second_limited | ss_hot | 26.6 | 63.2 | 108.7 | 16.0 | 10.2 |
| second_limited | ff_hot | 36.6 | 78.9 | 126.4 | 21.0 | 15.8 |
| second_limited_latch | tt | 25.8 | 71.8 | 51.7 | 15.5 | 15.1 |
| second_limited_latch | ss_cold | 22.2 | 63.4 | 56.8 | 14.4 | 12.7 |
| second_limited_latch | ss_hot | 27.2 | 79.1 | 50.5 | 16.5 | 10.2 |
| second_limited_latch | ff_hot | 36.9 | 82.9 | 63.9 | 23.1 | 15.8 |
| second_keeper | tt | 28.5 | 71.7 | 59.2 | 18.6 | 0.0 |
| second_keeper | ss_cold | 24.3 | 63.3 | 64.4 | 16.6 | 0.0 |
| second_keeper | ss_hot | 29.9 | 78.9 | 57.6 | 19.5 | 0.0 |
| second_keeper | ff_hot | 40.0 | 82.8 | 73.0 | 26.5 | 0.0 |
| second_reset | tt | 25.6 | 72.1 | 57.7 | 15.6 | 0.0 |
| second_reset | ss_cold | 22.0 | 63.9 | 64.1 | 14.4 | 0.0 |
| second_reset | ss_hot | 27.1 | 80.4 | 57.2 | 16.6 | 0.0 |
| second_reset | ff_hot | 36.5 | 88.3 | 71.4 | 23.0 | 0.0 |
| second_reset_min | tt | 25.1 | 71.8 | 57.2 | 15.6 | 0.0 |
| second_reset_min | ss_cold | 21.6 | 63.7 | 63.5 | 14.4 | 0.0 |
| second_reset_min | ss_hot | 26.6 | 79.9 | 56.5 | 16.6 | 0.0 |
| second_reset_min | ff_hot | 36.0 | 87.5 | 70.7 | 23.1 | 0.0 |
| late_reset | tt | 42.3 | 68.9 | 45.1 | 16.5 | 0.0 |
| late_reset | ss_cold | 36.6 | 61.1 | 51.5 | 14.7 | 0.0 |
| late_reset | ss_hot | 44.5 | 76.4 | 44.7 | 18.2 | 0.0 |
| late_reset | ff_hot | 55.3 | 80.4 | 63.8 | 26.4 | 0.0 |
| late_start_2ff | tt | 39.0 | 54.7 | 41.1 | 16.7 | 0.0 |
| late_start_2ff | ss_cold | 34.0 | 47.1 | 43.1 | 14.7 | 0.0 |
| late_start_2ff | ss_hot | 40.8 | 61.6 | 42.5 | 18.4 | 0.0 |
| late_start_2ff | ff_hot | 51.0 | 65.0 | 61.9 | 27.1 | 0.0 |
| late_lean_2ff | tt | 32.7 | 40.5 | 36.1 | 15.8 | 0.0 |
| late_lean_2ff | ss_cold | 28.2 | 35.1 | 45.6 | 14.4 | 0.0 |
| late_lean_2ff | ss_hot | 34.6 | 45.8 | 35.1 | 17.3 | 0.0 |
| late_lean_2ff | ff_hot | 51.1 | 52.7 | 51.4 | 25.3 | 0.0 |
| short_pair_2ff | tt | 27.3 | 40.6 | 50.0 | 15.7 | 0.0 |
| short_pair_2ff | ss_cold | 23.4 | 35.1 | 57.4 | 14.4 | 0.0 |
| short_pair_2ff | ss_hot | 28.9 | 45.6 | 49.1 | 17.1 | 0.0 |
| short_pair_2ff | ff_hot | 38.9 | 47.9 | 66.3 | 24.8 | 0.0 |
| second_balanced_2ff | tt | 25.8 | 59.4 | 52.7 | 15.6 | 0.0 |
| second_balanced_2ff | ss_cold | 22.2 | 51.1 | 55.6 | 14.4 | 0.0 |
| second_balanced_2ff | ss_hot | 27.3 | 67.1 | 52.9 | 16.7 | 0.0 |
| second_balanced_2ff | ff_hot | 36.9 | 70.4 | 67.5 | 23.6 | 0.0 |
| second_offset_2ff | tt | 27.3 | 61.0 | 55.0 | 15.6 | 0.0 |
| second_offset_2ff | ss_cold | 23.4 | 52.6 | 59.9 | 14.4 | 0.0 |
| second_offset_2ff | ss_hot | 28.9 | 68.7 | 55.1 | 16.6 | 0.0 |
| second_offset_2ff | ff_hot | 38.9 | 72.1 | 68.9 | 22.6 | 0.0 |
| second_leakage_2ff | tt | 33.0 | 59.3 | 51.5 | 15.6 | 0.0 |
| second_leakage_2ff | ss_cold | 27.9 | 51.1 | 53.8 | 14.4 | 0.0 |
| second_leakage_2ff | ss_hot | 35.1 | 67.0 | 51.5 | 16.7 | 0.0 |
| second_leakage_2ff | ff_hot | 42.7 | 70.2 | 64.0 | 23.6 | 0.0 |
| second_limited_2ff | tt | 25.8 | 59.5 | 90.4 | 15.5 | 15.1 |
| second_limited_2ff | ss_cold | 22.0 | 44.8 | 88.8 | 14.4 | 12.7 |
| second_limited_2ff | ss_hot | 26.8 | 59.9 | 96.1 | 16.1 | 10.2 |
| second_limited_2ff | ff_hot | 36.8 | 69.5 | 111.7 | 21.2 | 15.8 |
| second_limited_latch_2ff | tt | 25.8 | 59.4 | 47.4 | 15.6 | 15.1 |
| second_limited_latch_2ff | ss_cold | 22.2 | 51.1 | 50.0 | 14.4 | 12.7 |
| second_limited_latch_2ff | ss_hot | 27.3 | 67.1 | 47.7 | 16.7 | 10.2 |
| second_limited_latch_2ff | ff_hot | 36.9 | 70.4 | 60.9 | 23.7 | 15.7 |
| second_keeper_2ff | tt | 28.5 | 59.3 | 54.2 | 18.7 | 0.0 |
| second_keeper_2ff | ss_cold | 24.3 | 51.1 | 56.7 | 16.6 | 0.0 |
| second_keeper_2ff | ss_hot | 30.0 | 67.0 | 54.5 | 19.8 | 0.0 |
| second_keeper_2ff | ff_hot | 40.0 | 70.2 | 69.3 | 27.0 | 0.0 |
| second_reset_2ff | tt | 25.6 | 59.6 | 52.6 | 15.7 | 0.0 |
| second_reset_2ff | ss_cold | 22.0 | 51.5 | 55.8 | 14.4 | 0.0 |
| second_reset_2ff | ss_hot | 27.1 | 67.9 | 53.2 | 16.8 | 0.0 |
| second_reset_2ff | ff_hot | 36.5 | 75.7 | 67.6 | 23.6 | 0.0 |
| second_reset_min_2ff | tt | 25.1 | 59.3 | 52.1 | 15.7 | 0.0 |
| second_reset_min_2ff | ss_cold | 21.6 | 51.2 | 55.3 | 14.4 | 0.0 |
| second_reset_min_2ff | ss_hot | 26.6 | 67.5 | 52.6 | 16.8 | 0.0 |
| second_reset_min_2ff | ff_hot | 36.0 | 75.0 | 67.0 | 23.7 | 0.0 |
| late_reset_2ff | tt | 42.3 | 56.2 | 41.9 | 16.6 | 0.0 |
| late_reset_2ff | ss_cold | 36.6 | 48.5 | 45.0 | 14.7 | 0.0 |
| late_reset_2ff | ss_hot | 44.5 | 63.6 | 43.1 | 18.4 | 0.0 |
| late_reset_2ff | ff_hot | 55.3 | 67.5 | 62.6 | 26.8 | 0.0 |

## Offset

Budget from the sensitivity to the kit's own threshold term of each group, at tt and 1.2 V. Monte Carlo of 40 samples, seeds 1 to 40, mismatch on every device. A sample whose search ended undecided wider than 1 mV is unresolved and left out of mean and sigma; the last column counts them in the order of the Monte Carlo columns.

| candidate | budget tt 1.2 V | MC sigma tt 1.2 V | MC mean tt 1.2 V | MC sigma tt 1.0 V | MC sigma ss_cold 1.0 V | MC sigma ff_hot 1.0 V | unresolved samples |
|---|---|---|---|---|---|---|---|
| late_start | 8.38 | 7.77 | -1.14 | 13.73 | 33.12 | 8.57 | 0, 0, 0, 0 |
| late_lean | 7.82 | 6.83 | -1.09 | 9.79 | 10.86 | 7.09 | 0, 0, 0, 0 |
| short_pair | 9.38 | 8.42 | 0.57 | 10.66 | 10.76 | 8.85 | 0, 0, 0, 0 |
| second_balanced | 5.20 | 4.49 | -0.01 | 4.89 | 4.85 | 4.88 | 0, 0, 0, 0 |
| second_offset | 4.14 | 3.49 | -0.28 | 3.64 | 3.59 | 3.74 | 0, 0, 0, 0 |
| second_leakage | 5.13 | 4.43 | -0.03 | 4.71 | 4.64 | 4.76 | 0, 0, 0, 0 |
| second_limited | 4.55 | 4.66 | -0.00 | 5.51 | 5.56 | 5.13 | 0, 0, 0, 0 |
| second_limited_latch | 5.10 | 4.18 | -0.08 | 4.44 | 4.41 | 4.58 | 0, 0, 0, 0 |
| second_keeper | 5.19 | 4.47 | -0.02 | 4.89 | 4.85 | 4.86 | 0, 0, 0, 0 |
| second_reset | 5.22 | 4.51 | -0.02 | 4.91 | 4.84 | 5.01 | 0, 0, 0, 0 |
| second_reset_min | 5.25 | 4.55 | -0.01 | 4.93 | 4.86 | 5.04 | 0, 0, 0, 0 |
| late_reset | 8.25 | 7.64 | -1.13 | 13.41 | 29.72 | 8.45 | 0, 0, 0, 0 |
| late_start_2ff | 7.91 | 7.39 | -1.13 | 10.57 | 23.10 | 8.21 | 0, 0, 0, 0 |
| late_lean_2ff | 7.08 | 6.23 | -1.08 | 7.66 | 8.94 | 6.59 | 0, 0, 0, 0 |
| short_pair_2ff | 8.41 | 7.48 | 0.37 | 8.08 | 8.82 | 7.85 | 0, 0, 0, 0 |
| second_balanced_2ff | 5.14 | 4.43 | -0.04 | 4.51 | 4.53 | 4.72 | 0, 0, 0, 0 |
| second_offset_2ff | 4.17 | 3.54 | -0.28 | 3.53 | 3.49 | 3.71 | 0, 0, 0, 0 |
| second_leakage_2ff | 5.13 | 4.42 | -0.05 | 4.41 | 4.37 | 4.69 | 0, 0, 0, 0 |
| second_limited_2ff | 4.38 | 4.45 | 0.01 | 5.09 | 5.23 | 4.84 | 0, 0, 0, 0 |
| second_limited_latch_2ff | 5.16 | 4.19 | -0.10 | 4.19 | 4.18 | 4.57 | 0, 0, 0, 0 |
| second_keeper_2ff | 5.12 | 4.41 | -0.04 | 4.50 | 4.53 | 4.70 | 0, 0, 0, 0 |
| second_reset_2ff | 5.18 | 4.48 | -0.04 | 4.54 | 4.53 | 4.92 | 0, 0, 0, 0 |
| second_reset_min_2ff | 5.20 | 4.50 | -0.02 | 4.56 | 4.54 | 4.92 | 0, 0, 0, 0 |
| late_reset_2ff | 7.74 | 7.22 | -1.12 | 10.34 | 20.71 | 8.10 | 0, 0, 0, 0 |

## Largest relative miss

Each binding row's worst figure over its limit: decision time over 3 ns, energy over 150 fJ, the 20 mV decision at 1.0 V over 5 ns, offset sigma over 5 mV, the magnitude of the mean at tt and 1.2 V over 5 mV, and the higher output at the end of reset over VDD/2. A run that failed counts as infinite. Noise and area are not judged on the schematic.

| candidate | decision | energy | yield | offset_sigma | offset_mean | reset_level | largest |
|---|---|---|---|---|---|---|---|
| second_reset_min_2ff | 1.192 | 1.345 | 1.112 | 0.985 | 0.005 | 0.002 | 1.345 |
| second_reset_2ff | 1.201 | 1.357 | 1.120 | 0.985 | 0.007 | 0.002 | 1.357 |
| second_reset_min | 1.379 | 1.449 | 1.311 | 1.007 | 0.001 | 0.034 | 1.449 |
| second_reset | 1.389 | 1.462 | 1.320 | 1.001 | 0.004 | 0.002 | 1.462 |
| short_pair_2ff | 1.179 | 1.186 | 1.072 | 1.765 | 0.074 | 0.120 | 1.765 |
| late_lean_2ff | 1.161 | 1.203 | 1.058 | 1.789 | 0.216 | 0.002 | 1.789 |
| second_leakage_2ff | 1.281 | 1.337 | 1.204 | 0.937 | 0.010 | 2.065 | 2.065 |
| second_limited_latch | 1.452 | 1.484 | 1.406 | 0.916 | 0.015 | 2.074 | 2.074 |
| second_balanced | 1.372 | 1.427 | 1.313 | 0.978 | 0.003 | 2.075 | 2.075 |
| second_limited_latch_2ff | 1.254 | 1.384 | 1.185 | 0.913 | 0.020 | 2.109 | 2.109 |
| second_balanced_2ff | 1.192 | 1.323 | 1.114 | 0.944 | 0.009 | 2.109 | 2.109 |
| second_offset | 1.556 | 1.459 | 1.540 | 0.748 | 0.057 | 2.122 | 2.122 |
| second_offset_2ff | 1.340 | 1.349 | 1.291 | 0.741 | 0.056 | 2.128 | 2.128 |
| short_pair | 1.387 | 1.289 | 1.284 | 2.152 | 0.114 | 2.083 | 2.152 |
| late_lean | 1.373 | 1.303 | 1.271 | 2.172 | 0.218 | 0.002 | 2.172 |
| late_reset_2ff | 1.155 | 1.414 | 0.941 | 4.142 | 0.224 | 0.002 | 4.142 |
| late_reset | 1.255 | 1.505 | 1.021 | 5.943 | 0.227 | 0.023 | 5.943 |
| late_start | inf | 1.453 | 0.965 | 6.624 | 0.228 | 2.071 | inf |
| second_leakage | inf | 1.440 | 1.418 | 0.952 | 0.006 | 1.998 | inf |
| second_limited | inf | 1.858 | 1.949 | 1.112 | 0.000 | 2.005 | inf |
| second_keeper | inf | 1.482 | 1.350 | 0.977 | 0.004 | 2.022 | inf |
| late_start_2ff | inf | 1.366 | 0.886 | 4.619 | 0.226 | 2.132 | inf |
| second_limited_2ff | inf | 1.700 | 1.659 | 1.045 | 0.002 | 2.143 | inf |
| second_keeper_2ff | inf | 1.377 | 1.147 | 0.940 | 0.008 | 2.055 | inf |

Offset budget of late_start (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.378 | 6.95 |
| A/B | nfet_01v8_lvt | 4.90 | 0.990 | 3.45 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.188 | 3.17 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.006 | 0.19 |
| LNN/LNP | nfet_01v8_lvt | 0.35 | 0.009 | 0.11 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.004 | 0.09 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.35 | -0.000 | 0.01 |
| CK3P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 1.40 | -0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of late_lean (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.258 | 5.48 |
| A/B | nfet_01v8_lvt | 3.50 | 0.983 | 4.06 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.190 | 3.82 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.005 | 0.21 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.04 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.29 | -0.000 | 0.01 |
| CK3P | pfet_01v8_lvt | 0.29 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of short_pair (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.331 | 7.02 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.234 | 4.70 |
| A/B | nfet_01v8_lvt | 3.50 | 0.983 | 4.06 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.010 | 0.35 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of second_balanced (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.160 | 3.41 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.133 | 2.24 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.17 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of second_offset (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.35 | 0.081 | 2.10 |
| QN/QP | nfet_01v8_lvt | 0.29 | 0.106 | 1.51 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.004 | 0.13 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |

Offset budget of second_leakage (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.158 | 3.37 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.127 | 2.14 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.15 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 1.00 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 1.00 | 0.000 | 0.00 |

Offset budget of second_limited (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.992 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.120 | 2.55 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.114 | 1.93 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.15 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| YP | pfet_01v8_lvt | 0.84 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| YCP | pfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| YR3 | nfet_01v8_lvt | 3.36 | -0.000 | 0.00 |
| YCN | nfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T1L | nfet_01v8_lvt | 2.80 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2L | pfet_01v8_lvt | 2.80 | 0.000 | 0.00 |
| YM | pfet_01v8_lvt | 0.84 | 0.000 | 0.00 |
| YN | nfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| YR1 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR2 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR4 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |

Offset budget of second_limited_latch (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.159 | 3.38 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.121 | 2.03 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.15 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| YR1 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2L | pfet_01v8_lvt | 2.80 | 0.000 | 0.00 |
| YCN | nfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| YCP | pfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| YM | pfet_01v8_lvt | 0.84 | 0.000 | 0.00 |
| YN | nfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| YP | pfet_01v8_lvt | 0.84 | 0.000 | 0.00 |
| YR2 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR3 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR4 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |

Offset budget of second_keeper (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.159 | 3.38 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.133 | 2.25 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.17 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| SNC/SPC | pfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| KN/KP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of second_reset (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.161 | 3.42 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.134 | 2.26 |
| RN/RP | pfet_01v8_lvt | 0.17 | -0.004 | 0.15 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of second_reset_min (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.163 | 3.46 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.135 | 2.27 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.003 | 0.13 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.003 | 0.06 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.001 | 0.02 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |

Offset budget of late_reset (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.370 | 6.82 |
| A/B | nfet_01v8_lvt | 4.90 | 0.990 | 3.45 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.184 | 3.10 |
| RN/RP | pfet_01v8_lvt | 0.42 | -0.006 | 0.15 |
| LNN/LNP | nfet_01v8_lvt | 0.35 | 0.007 | 0.10 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.004 | 0.09 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.004 | 0.07 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.35 | -0.000 | 0.01 |
| CK3P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 1.40 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of late_start_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.358 | 6.59 |
| A/B | nfet_01v8_lvt | 4.90 | 0.990 | 3.45 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.158 | 2.66 |
| LNN/LNP | nfet_01v8_lvt | 0.35 | 0.014 | 0.18 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.15 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.005 | 0.12 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.005 | 0.10 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 1.40 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |

Offset budget of late_lean_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.230 | 4.90 |
| A/B | nfet_01v8_lvt | 3.50 | 0.983 | 4.06 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.154 | 3.11 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.004 | 0.16 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.006 | 0.12 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.002 | 0.05 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.05 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.29 | -0.000 | 0.01 |
| CK3P | pfet_01v8_lvt | 0.29 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of short_pair_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.295 | 6.27 |
| A/B | nfet_01v8_lvt | 3.50 | 0.983 | 4.05 |
| QN/QP | nfet_01v8_lvt | 0.15 | 0.192 | 3.86 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.011 | 0.37 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.006 | 0.12 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.04 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.04 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of second_balanced_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.162 | 3.44 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.121 | 2.03 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.006 | 0.19 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of second_offset_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.35 | 0.086 | 2.23 |
| QN/QP | nfet_01v8_lvt | 0.29 | 0.099 | 1.41 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.15 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of second_leakage_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.163 | 3.46 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.116 | 1.96 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.17 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | -0.000 | 0.01 |
| T2 | pfet_01v8_lvt | 1.00 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 1.00 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of second_limited_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| A/B | nfet_01v8_lvt | 5.60 | 0.992 | 3.23 |
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.112 | 2.39 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.103 | 1.74 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.005 | 0.17 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| YP | pfet_01v8_lvt | 0.84 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| T2L | pfet_01v8_lvt | 2.80 | -0.000 | 0.00 |
| YR1 | nfet_01v8_lvt | 3.36 | -0.000 | 0.00 |
| YR2 | nfet_01v8_lvt | 3.36 | -0.000 | 0.00 |
| YCN | nfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1L | nfet_01v8_lvt | 2.80 | 0.000 | 0.00 |
| YCP | pfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| YM | pfet_01v8_lvt | 0.84 | 0.000 | 0.00 |
| YN | nfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| YR3 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR4 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |

Offset budget of second_limited_latch_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.167 | 3.55 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.111 | 1.88 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.006 | 0.19 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| YM | pfet_01v8_lvt | 0.84 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2L | pfet_01v8_lvt | 2.80 | -0.000 | 0.00 |
| YCP | pfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| YCN | nfet_01v8_lvt | 4.00 | 0.000 | 0.00 |
| YN | nfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| YP | pfet_01v8_lvt | 0.84 | 0.000 | 0.00 |
| YR1 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR2 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR3 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |
| YR4 | nfet_01v8_lvt | 3.36 | 0.000 | 0.00 |

Offset budget of second_keeper_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.160 | 3.40 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.121 | 2.03 |
| RN/RP | pfet_01v8_lvt | 0.21 | -0.006 | 0.19 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.09 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.04 |
| SNC/SPC | pfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| KN/KP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.000 | 0.01 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of second_reset_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.164 | 3.48 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.122 | 2.06 |
| RN/RP | pfet_01v8_lvt | 0.17 | -0.003 | 0.12 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.08 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |

Offset budget of second_reset_min_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.53 | 0.165 | 3.50 |
| A/B | nfet_01v8_lvt | 5.60 | 0.991 | 3.23 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.123 | 2.08 |
| RN/RP | pfet_01v8_lvt | 0.15 | -0.003 | 0.11 |
| LNN/LNP | nfet_01v8_lvt | 0.15 | 0.004 | 0.09 |
| SNP/SPP | pfet_01v8_lvt | 0.21 | -0.001 | 0.03 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.002 | 0.03 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | 0.000 | 0.01 |
| CK2P | pfet_01v8_lvt | 0.53 | -0.000 | 0.00 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | -0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 0.70 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.53 | 0.000 | 0.00 |

Offset budget of late_reset_2ff (mV, tt, 1.2 V):

| group | device | area a side (um2) | sensitivity | sigma |
|---|---|---|---|---|
| LPN/LPP | pfet_01v8_lvt | 0.70 | 0.349 | 6.42 |
| A/B | nfet_01v8_lvt | 4.90 | 0.990 | 3.45 |
| QN/QP | nfet_01v8_lvt | 0.21 | 0.155 | 2.62 |
| LNN/LNP | nfet_01v8_lvt | 0.35 | 0.012 | 0.16 |
| SNP/SPP | pfet_01v8_lvt | 0.42 | -0.005 | 0.11 |
| SNN/SPN | nfet_01v8_lvt | 0.15 | 0.005 | 0.09 |
| RN/RP | pfet_01v8_lvt | 0.42 | -0.003 | 0.07 |
| ONP/OPP | pfet_01v8_lvt | 0.42 | 0.000 | 0.01 |
| ONN/OPN | nfet_01v8_lvt | 0.15 | -0.000 | 0.01 |
| CK1N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK2N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| CK3N | nfet_01v8_lvt | 0.15 | 0.000 | 0.00 |
| T2 | pfet_01v8_lvt | 0.70 | -0.000 | 0.00 |
| T1 | nfet_01v8_lvt | 1.40 | 0.000 | 0.00 |
| CK1P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
| CK2P | pfet_01v8_lvt | 0.35 | 0.000 | 0.00 |
| CK3P | pfet_01v8_lvt | 0.42 | 0.000 | 0.00 |
