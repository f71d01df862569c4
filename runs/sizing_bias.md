# written by python3 -m phetile.studies.bias 
| corner | VDD (V) | current (uA) | static energy a 10 ns period (fJ) | vbp (V) | vbn (V) | after the ramp (uA) | last 90 % crossing (ns) | started |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 0.679 | 6.8 | 0.307 | 0.532 | 0.679 | 205.3 | yes |
| tt | 1.2 | 1.254 | 15.0 | 0.413 | 0.572 | 1.254 | 139.4 | yes |
| ss_cold | 1.0 | 0.460 | 4.6 | 0.156 | 0.590 | 0.460 | 172.7 | yes |
| ss_cold | 1.2 | 1.056 | 12.7 | 0.262 | 0.635 | 1.056 | 137.6 | yes |
| ss_hot | 1.0 | 0.483 | 4.8 | 0.383 | 0.487 | 0.483 | 541.4 | yes |
| ss_hot | 1.2 | 0.845 | 10.1 | 0.498 | 0.528 | 0.845 | 169.3 | yes |
| ff_hot | 1.0 | 0.790 | 7.9 | 0.521 | 0.453 | 0.790 | 163.9 | yes |
| ff_hot | 1.2 | 1.310 | 15.7 | 0.622 | 0.490 | 1.310 | 141.2 | yes |

Hand calculation at tt, 1.2 V: beta 11.888 uA/V2 and Vth 0.445 V of one stack unit in its linear region, vbp 0.413 V, give 1.347 uA against 1.254 uA simulated.
