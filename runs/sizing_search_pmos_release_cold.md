# written by python3 -m phetile.studies.sizing search pmos_release --count 96 --seed 7
| score | decision (ns) | energy ff_hot (fJ) | pair sigma (mV) | sizes |
|---|---|---|---|---|
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.84/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 4/0.35 x2, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 2/0.35, reset 0.42/0.35, trigger 1.5/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 1/0.35, reset 0.42/0.35, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 4/0.35 x2, reset 0.42/0.35, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.84/0.5, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 4/0.35 x2, reset 0.42/0.5, trigger 0.84/0.35, latch_p 1.5/0.5, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.5, output_p 0.84/0.5 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 1/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.5, latch_n 0.84/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.42/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 3.15 | pair 1.5/1 x2, tail 2/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.15 | pair 3/0.5 x2, tail 1/0.35, reset 0.42/0.5, trigger 1.5/0.35, latch_p 1.5/0.5, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.5, driver_p 1/0.5, sense_p 0.84/0.5, output_p 0.84/0.35 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.42/0.35, latch_p 0.42/0.35, latch_n 0.84/0.35, release 0.84/0.35, clock_p 0.84/0.35, driver_p 1/0.35, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 4.07 | pair 1.5/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 0.42/0.35, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 1/0.5, sense_p 1.26/0.35, output_p 0.84/0.5 |
| inf | no value | no value | 3.52 | pair 2/0.6 x2, tail 1/0.35, reset 0.42/0.5, trigger 0.84/0.5, latch_p 0.84/0.35, latch_n 0.42/0.35, release 0.42/0.5, clock_p 0.84/0.35, driver_p 2/0.35 x2, sense_p 0.84/0.35, output_p 0.84/0.35 |
| inf | no value | no value | 2.88 | pair 3/0.6 x2, tail 2/0.35, reset 0.84/0.5, trigger 1.5/0.35, latch_p 0.84/0.35, latch_n 0.84/0.35, release 0.42/0.35, clock_p 0.84/0.5, driver_p 1/0.35, sense_p 0.84/0.5, output_p 0.84/0.5 |
