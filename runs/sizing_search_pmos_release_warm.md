# written by python3 -m phetile.studies.sizing search pmos_release --count 96 --seed 11 --corners tt,ss_hot --pairs 1.5/0.6x2,2/0.6x2,1.5/0.8x2,1.5/1x2,2/0.8x2
| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |
|---|---|---|---|---|
| 1.224 | 3.67 | 183.4 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.321 | 3.71 | 198.2 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.352 | 4.02 | 202.9 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.384 | 4.09 | 207.6 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.408 | 4.09 | 211.2 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.436 | 4.31 | 185.0 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.458 | 4.37 | 200.8 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.463 | 4.37 | 219.5 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.467 | 4.40 | 197.1 | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.489 | 4.47 | 174.2 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.508 | 4.52 | 192.4 | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.523 | 4.57 | 197.8 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.533 | 4.60 | 180.4 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.534 | 4.60 | 172.6 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.534 | 4.60 | 208.3 | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.546 | 4.64 | 170.4 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.550 | 4.65 | 179.2 | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.553 | 4.66 | 172.0 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| 1.557 | 4.67 | 188.0 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.562 | 4.69 | 183.7 | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.569 | 4.71 | 195.2 | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.569 | 4.71 | 172.0 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.572 | 4.72 | 200.1 | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.578 | 4.73 | 192.3 | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.585 | 4.75 | 178.5 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.585 | 4.76 | 192.2 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.587 | 4.76 | 188.2 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.610 | 4.83 | 200.2 | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.652 | 4.96 | 186.7 | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.653 | 4.96 | 191.5 | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.665 | 4.99 | 177.3 | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 1.5/0.8 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.05 | pair 2/0.8 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
