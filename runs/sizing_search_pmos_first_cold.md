# written by python3 -m phetile.studies.sizing search pmos_first --count 96 --seed 7
| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |
|---|---|---|---|---|
| 1.488 | 4.40 | 223.1 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.504 | 4.51 | 224.4 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.511 | 4.47 | 226.7 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.517 | 4.54 | 227.6 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.518 | 4.50 | 227.7 | 7.51 | pair 3/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.568 | 4.70 | 213.0 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.577 | 4.18 | 236.6 | 7.51 | pair 3/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.600 | 4.79 | 240.0 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.617 | 4.36 | 242.6 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.624 | 4.42 | 243.6 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.633 | 3.94 | 244.9 | 7.51 | pair 3/0.35 x2, tail 8/0.35 x4, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.641 | 3.82 | 246.2 | 6.51 | pair 4/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.643 | 4.57 | 246.5 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.651 | 4.51 | 247.7 | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.657 | 3.94 | 248.6 | 6.51 | pair 4/0.35 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.659 | 4.01 | 248.9 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.659 | 3.41 | 248.9 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.42/0.35, trigger 1.5/0.35, latch_n 0.84/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.663 | 4.99 | 221.0 | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.665 | 3.61 | 249.7 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.673 | 3.89 | 251.0 | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.680 | 4.06 | 252.0 | 6.51 | pair 4/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.686 | 4.28 | 252.9 | 7.51 | pair 3/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.710 | 4.36 | 256.5 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.722 | 3.69 | 258.3 | 6.51 | pair 4/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.730 | 3.62 | 259.5 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.730 | 3.44 | 259.5 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.731 | 4.65 | 259.6 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.742 | 3.97 | 261.3 | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.742 | 4.34 | 261.3 | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.744 | 4.29 | 261.6 | 6.51 | pair 4/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.750 | 4.40 | 262.4 | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.772 | 3.56 | 265.7 | 6.51 | pair 4/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.796 | 4.20 | 269.4 | 7.51 | pair 3/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.805 | 3.40 | 270.7 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.812 | 3.40 | 271.9 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.814 | 3.93 | 272.1 | 6.14 | pair 4.5/0.35 x3, tail 8/0.35 x4, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.815 | 4.07 | 272.3 | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.832 | 3.62 | 274.8 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.840 | 3.54 | 276.0 | 6.14 | pair 4.5/0.35 x3, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.842 | 3.77 | 276.2 | 6.14 | pair 4.5/0.35 x3, tail 4/0.35 x2, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.866 | 3.45 | 279.9 | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.869 | 3.91 | 280.3 | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.870 | 4.54 | 280.5 | 5.31 | pair 6/0.35 x4, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.888 | 4.03 | 283.2 | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.896 | 4.29 | 284.5 | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.901 | 4.77 | 285.1 | 5.31 | pair 6/0.35 x4, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.905 | 4.66 | 285.8 | 5.31 | pair 6/0.35 x4, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.907 | 4.43 | 286.1 | 5.31 | pair 6/0.35 x4, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.924 | 3.63 | 288.7 | 6.14 | pair 4.5/0.35 x3, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 1.928 | 4.82 | 289.2 | 4.45 | pair 6/0.5 x4, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.929 | 4.10 | 289.4 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.931 | 3.20 | 289.7 | 6.14 | pair 4.5/0.35 x3, tail 8/0.35 x4, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.84/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 1.932 | 3.98 | 289.8 | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 1.939 | 3.15 | 290.9 | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 1.971 | 3.71 | 295.6 | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 2.019 | 3.37 | 302.8 | 6.14 | pair 4.5/0.35 x3, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 2.089 | 3.60 | 313.3 | 5.31 | pair 6/0.35 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 2.100 | 3.28 | 315.0 | 6.14 | pair 4.5/0.35 x3, tail 8/0.35 x4, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 2.105 | 4.11 | 315.8 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.42/0.35 |
| 2.126 | 4.89 | 318.9 | 4.45 | pair 6/0.5 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.84/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 2.145 | 4.28 | 321.8 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.42/0.35 |
| 2.148 | 4.87 | 322.2 | 4.45 | pair 6/0.5 x4, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 2.165 | 4.19 | 324.7 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 2.171 | 4.33 | 325.7 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| 2.190 | 4.11 | 328.5 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.42/0.35 |
| 2.239 | 4.92 | 335.9 | 4.45 | pair 6/0.5 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| 2.271 | 4.62 | 340.7 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| 2.272 | 4.22 | 340.8 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 2.282 | 4.16 | 342.3 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.42/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.84/0.35 |
| 2.316 | 4.57 | 347.4 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| 2.422 | 4.02 | 363.3 | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 4/0.5 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 0.84/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 6.14 | pair 4.5/0.35 x3, tail 4/0.5 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 3/0.35 x2, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 5.31 | pair 6/0.35 x4, tail 4/0.5 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 5.31 | pair 6/0.35 x4, tail 8/0.35 x4, reset 0.42/0.35, trigger 1.5/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 4/0.5 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 0.84/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.5 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 6.14 | pair 4.5/0.35 x3, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 8/0.35 x4, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.5, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.84/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 4/0.35 x2, reset 0.84/0.35, trigger 3/0.35 x2, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 1/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 4/0.5 x2, reset 0.84/0.35, trigger 1.5/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 1/0.35, output_n 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.45 | pair 6/0.5 x4, tail 4/0.5 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 6.51 | pair 4/0.35 x2, tail 8/0.35 x4, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.5, release 0.42/0.35, clock_p 0.84/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.5 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 0.42/0.35, latch_p 0.42/0.35, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 5.31 | pair 6/0.35 x4, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 1/0.35, output_n 0.42/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 6.14 | pair 4.5/0.35 x3, tail 8/0.35 x4, reset 0.42/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.5, clock_p 0.42/0.35, driver_n 0.42/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
| inf | no value | no value | 7.51 | pair 3/0.35 x2, tail 4/0.35 x2, reset 0.84/0.35, trigger 0.84/0.35, latch_n 1.5/0.35, latch_p 0.84/0.5, release 0.42/0.35, clock_p 0.42/0.35, driver_n 0.84/0.35, driver_p 2/0.35 x2, output_n 0.84/0.35, output_p 0.42/0.35 |
