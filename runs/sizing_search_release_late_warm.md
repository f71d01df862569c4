# written by python3 -m phetile.studies.sizing search release_late --count 96 --seed 13 --corners tt,ss_hot --pairs 1.5/0.6x2,2/0.6x2,1.5/0.8x2,1.5/1x2,2/0.8x2
| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |
|---|---|---|---|---|
| 1.207 | 3.28 | 181.1 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.222 | 3.55 | 183.3 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.224 | 3.67 | 180.2 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.227 | 3.52 | 184.0 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.240 | 3.72 | 175.2 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.243 | 3.63 | 186.5 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.258 | 3.12 | 188.7 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.261 | 3.78 | 182.1 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.268 | 3.78 | 190.2 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.269 | 3.81 | 175.3 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.270 | 3.54 | 190.5 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.271 | 3.81 | 183.8 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.272 | 3.61 | 190.8 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.273 | 3.25 | 190.9 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.274 | 3.27 | 191.1 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.291 | 3.87 | 187.8 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.312 | 3.68 | 196.8 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.314 | 3.68 | 197.1 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.319 | 3.47 | 197.9 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.322 | 2.86 | 198.3 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.323 | 2.92 | 198.5 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.326 | 2.87 | 198.9 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.328 | 3.62 | 199.3 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.330 | 3.43 | 199.4 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.333 | 3.00 | 199.9 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.333 | 2.56 | 200.0 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.335 | 3.52 | 200.3 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.337 | 3.81 | 200.5 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.337 | 3.54 | 200.5 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.339 | 2.57 | 200.8 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.340 | 3.34 | 200.9 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.341 | 4.01 | 201.1 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.342 | 3.12 | 201.3 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.344 | 4.03 | 180.6 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.349 | 4.05 | 195.8 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.350 | 3.53 | 202.4 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.351 | 2.91 | 202.7 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.357 | 3.16 | 203.5 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.363 | 4.09 | 184.2 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.369 | 4.11 | 191.9 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.370 | 3.59 | 205.4 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.370 | 3.28 | 205.5 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.374 | 3.27 | 206.1 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.378 | 3.35 | 206.8 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.381 | 3.14 | 207.1 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.382 | 3.62 | 207.3 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.386 | 3.24 | 207.9 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.387 | 4.16 | 181.2 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.389 | 3.98 | 208.4 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.394 | 3.65 | 209.1 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.397 | 4.19 | 181.7 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.403 | 4.18 | 210.4 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.403 | 3.78 | 210.4 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.404 | 3.92 | 210.6 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.405 | 2.74 | 210.8 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.408 | 4.22 | 176.0 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.408 | 3.43 | 211.3 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.409 | 2.79 | 211.3 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.416 | 4.25 | 191.8 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.418 | 3.44 | 212.8 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.420 | 3.52 | 213.0 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.422 | 3.49 | 213.3 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.433 | 3.71 | 215.0 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.433 | 3.42 | 215.0 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.434 | 4.30 | 203.6 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.442 | 3.61 | 216.3 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.442 | 4.33 | 206.7 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.447 | 3.57 | 217.1 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.448 | 3.29 | 217.3 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.453 | 2.75 | 217.9 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.456 | 4.37 | 186.3 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.458 | 3.09 | 218.7 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.461 | 4.38 | 157.7 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.461 | 4.38 | 183.4 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.462 | 2.74 | 219.4 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.477 | 3.56 | 221.6 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.492 | 2.35 | 223.9 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.493 | 3.83 | 223.9 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.503 | 4.51 | 187.5 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.510 | 3.10 | 226.5 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.526 | 2.84 | 228.9 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.527 | 3.00 | 229.1 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.528 | 3.47 | 229.3 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.532 | 4.60 | 195.9 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.534 | 3.56 | 230.0 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.542 | 2.51 | 231.3 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.559 | 2.78 | 233.9 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/0.35, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.587 | 4.76 | 191.5 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.619 | 4.86 | 193.4 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.630 | 4.89 | 200.9 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.645 | 4.93 | 178.6 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.656 | 2.74 | 248.4 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.664 | 4.99 | 191.8 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_n 0.42/1, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/1, clock_p 0.42/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_n 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
