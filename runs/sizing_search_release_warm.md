# written by python3 -m phetile.studies.sizing search release --count 96 --seed 11 --corners tt,ss_hot --pairs 1.5/0.6x2,2/0.6x2,1.5/0.8x2,1.5/1x2,2/0.8x2
| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |
|---|---|---|---|---|
| 1.192 | 3.12 | 178.8 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.250 | 3.24 | 187.6 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.261 | 3.43 | 189.1 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.261 | 3.78 | 178.6 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.263 | 3.71 | 189.5 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.264 | 3.79 | 176.4 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.269 | 3.81 | 177.2 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.289 | 3.87 | 165.8 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.293 | 3.88 | 193.6 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.309 | 3.67 | 196.4 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.313 | 3.92 | 196.9 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.319 | 3.26 | 197.8 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.330 | 3.99 | 194.4 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.331 | 3.99 | 178.2 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.334 | 3.91 | 200.2 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.337 | 4.01 | 184.8 | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.338 | 4.01 | 187.1 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.338 | 4.01 | 198.8 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.339 | 3.82 | 200.8 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.340 | 3.88 | 200.9 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.340 | 4.02 | 199.3 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.346 | 3.51 | 201.9 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.347 | 3.73 | 202.1 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.351 | 3.95 | 202.7 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.352 | 4.06 | 177.4 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.355 | 3.96 | 203.2 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.355 | 3.62 | 203.3 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.356 | 3.51 | 203.3 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.362 | 3.57 | 204.3 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.363 | 2.88 | 204.4 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.367 | 4.10 | 196.6 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.380 | 3.16 | 207.0 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.382 | 3.37 | 207.3 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.399 | 4.20 | 176.7 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.404 | 4.21 | 193.8 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.406 | 4.22 | 202.5 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.406 | 3.35 | 211.0 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.410 | 3.81 | 211.4 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.411 | 3.83 | 211.7 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.413 | 3.79 | 211.9 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.423 | 3.84 | 213.4 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.428 | 3.07 | 214.2 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.430 | 3.41 | 214.4 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.438 | 3.66 | 215.7 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.438 | 4.00 | 215.8 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.442 | 4.33 | 177.0 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.445 | 4.33 | 213.2 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.448 | 3.76 | 217.2 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.451 | 4.35 | 182.0 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.453 | 4.36 | 199.4 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.455 | 3.87 | 218.3 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.462 | 3.15 | 219.3 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.464 | 3.76 | 219.6 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.464 | 4.33 | 219.6 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.466 | 3.07 | 219.8 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.468 | 4.36 | 220.2 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.469 | 4.41 | 192.0 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.470 | 4.41 | 213.2 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.476 | 4.43 | 207.7 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.486 | 4.46 | 162.7 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.499 | 3.30 | 224.9 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.508 | 4.52 | 184.5 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.509 | 4.53 | 176.2 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.516 | 3.59 | 227.4 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.518 | 4.55 | 205.4 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.520 | 4.56 | 189.5 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.523 | 3.25 | 228.5 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.540 | 4.62 | 200.2 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.541 | 4.62 | 204.3 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.569 | 3.98 | 235.3 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.574 | 4.72 | 201.8 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.582 | 3.56 | 237.4 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.603 | 3.51 | 240.4 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.609 | 3.64 | 241.4 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.612 | 3.00 | 241.7 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.614 | 4.84 | 205.2 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.622 | 4.87 | 184.9 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.628 | 2.41 | 244.2 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.643 | 4.93 | 166.4 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.645 | 2.84 | 246.8 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.655 | 2.77 | 248.2 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.657 | 4.97 | 178.3 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.658 | 4.97 | 179.8 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.663 | 3.09 | 249.4 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.663 | 2.53 | 249.5 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.664 | 4.99 | 180.0 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.665 | 4.99 | 199.9 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.704 | 2.89 | 255.6 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.794 | 3.54 | 269.1 | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
