# written by python3 -m phetile.studies.sizing search release --count 96 --seed 7
| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |
|---|---|---|---|---|
| 1.512 | 4.29 | 226.8 | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.516 | 4.40 | 227.4 | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| 1.520 | 4.13 | 228.0 | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| 1.578 | 4.02 | 236.7 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.602 | 4.53 | 240.4 | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.615 | 4.84 | 221.3 | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| 1.632 | 4.90 | 210.3 | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| 1.637 | 3.92 | 245.5 | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| 1.644 | 4.93 | 223.1 | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 2/0.35 x2, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 1/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.35, latch_tail 2/0.35 x2, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 1/0.5, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, latch_tail 1/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 2/0.35 x2, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, latch_tail 1/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.84/0.5, latch_tail 2/0.35 x2, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
