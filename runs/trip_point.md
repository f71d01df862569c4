<!-- written by python3 -m phetile.studies.trip; edit the generator, not this file -->

# Sense inverter trip point against the latch balance point

The comparator has the cell's default sizes (topology `release`) with the sizing study's wiring (6.35 fF on `dip`, 6.35 fF on `din`, 2 fF on `latp`, 2 fF on `latn`) and the decision deck's 5 fF loads. The trip point is the input at which the output of one sense inverter (the `SP` devices, nMOS 0.42/0.35 and pMOS 0.42/0.5 um, junctions as the schematic writes them) equals its input, from a DC sweep in 0.5 mV steps. The balance point is the operating point of the latch devices (`T2`, `LPP`, `LPN`, `LNP`, `LNN`, `QP`, `QN`) with the tail on, `dip` and `din` at 0 V and `latp` tied to `latn`, because the tie removes the regenerative mode and leaves the balanced state that the free latch passes through. Each transient is one ngspice run of the whole schematic with the decision deck's sources and timing at +1 mV or -1 mV, and the figures are read over the timed evaluation, from the rising clock edge to reset. A positive input (`inp` above `inn`) is decided by `outp`, so its loser is `latn` and `outn`. A run that ends that evaluation undecided is repeated with the 20 ns evaluation of the sizing study's 20 mV figure. The verdict holds when the losing output stays below VDD/2, the trip point is above the balance point and the winner crosses VDD/2 before reset.

## 1.2 V

| corner | sign | evaluation (ns) | trip point (V) | balance point (V) | losing latch node peak (V) | losing output peak (V) | VDD/2 (V) | decision time (ns) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | +1 mV | 5.0 | 0.593 | 0.679 | 0.506 | 0.0006 | 0.600 | 1.67 | trip below balance |
| tt | -1 mV | 5.0 | 0.593 | 0.679 | 0.506 | 0.0006 | 0.600 | 1.67 | trip below balance |
| ss_cold | +1 mV | 5.0 | 0.568 | 0.643 | 0.207 | 0.0003 | 0.600 | 2.24 | trip below balance |
| ss_cold | -1 mV | 5.0 | 0.568 | 0.643 | 0.207 | 0.0003 | 0.600 | 2.24 | trip below balance |
| ss_hot | +1 mV | 5.0 | 0.592 | 0.703 | 0.569 | 0.0011 | 0.600 | 2.09 | trip below balance |
| ss_hot | -1 mV | 5.0 | 0.592 | 0.703 | 0.569 | 0.0011 | 0.600 | 2.09 | trip below balance |
| ff_hot | +1 mV | 5.0 | 0.604 | 0.705 | 0.614 | 0.0103 | 0.600 | 1.42 | trip below balance |
| ff_hot | -1 mV | 5.0 | 0.604 | 0.705 | 0.614 | 0.0103 | 0.600 | 1.42 | trip below balance |

## 1.08 V

| corner | sign | evaluation (ns) | trip point (V) | balance point (V) | losing latch node peak (V) | losing output peak (V) | VDD/2 (V) | decision time (ns) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | +1 mV | 5.0 | 0.554 | 0.632 | 0.361 | 0.0004 | 0.540 | 2.27 | trip below balance |
| tt | -1 mV | 5.0 | 0.554 | 0.632 | 0.361 | 0.0004 | 0.540 | 2.27 | trip below balance |
| ss_cold | +1 mV | 5.0 | 0.519 | 0.592 | 0.109 | 0.0002 | 0.540 | 4.35 | trip below balance |
| ss_cold | -1 mV | 5.0 | 0.519 | 0.592 | 0.109 | 0.0002 | 0.540 | 4.35 | trip below balance |
| ss_hot | +1 mV | 5.0 | 0.551 | 0.652 | 0.486 | 0.0007 | 0.540 | 2.64 | trip below balance |
| ss_hot | -1 mV | 5.0 | 0.551 | 0.652 | 0.486 | 0.0007 | 0.540 | 2.64 | trip below balance |
| ff_hot | +1 mV | 5.0 | 0.568 | 0.658 | 0.561 | 0.0060 | 0.540 | 1.74 | trip below balance |
| ff_hot | -1 mV | 5.0 | 0.568 | 0.658 | 0.561 | 0.0060 | 0.540 | 1.74 | trip below balance |

## 1.0 V

| corner | sign | evaluation (ns) | trip point (V) | balance point (V) | losing latch node peak (V) | losing output peak (V) | VDD/2 (V) | decision time (ns) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | +1 mV | 5.0 | 0.526 | 0.600 | 0.232 | 0.0003 | 0.500 | 2.98 | trip below balance |
| tt | -1 mV | 5.0 | 0.526 | 0.600 | 0.232 | 0.0003 | 0.500 | 2.98 | trip below balance |
| ss_cold | +1 mV | 5.0 | 0.486 | 0.557 | 0.073 | 0.0002 | 0.500 | none | trip below balance, undecided |
| ss_cold | +1 mV | 20.0 | 0.486 | 0.557 | 0.083 | 0.0002 | 0.500 | 8.80 | trip below balance |
| ss_cold | -1 mV | 5.0 | 0.486 | 0.557 | 0.073 | 0.0002 | 0.500 | none | trip below balance, undecided |
| ss_cold | -1 mV | 20.0 | 0.486 | 0.557 | 0.083 | 0.0002 | 0.500 | 8.80 | trip below balance |
| ss_hot | +1 mV | 5.0 | 0.523 | 0.618 | 0.414 | 0.0005 | 0.500 | 3.18 | trip below balance |
| ss_hot | -1 mV | 5.0 | 0.523 | 0.618 | 0.414 | 0.0005 | 0.500 | 3.18 | trip below balance |
| ff_hot | +1 mV | 5.0 | 0.543 | 0.627 | 0.522 | 0.0043 | 0.500 | 2.04 | trip below balance |
| ff_hot | -1 mV | 5.0 | 0.543 | 0.627 | 0.522 | 0.0043 | 0.500 | 2.04 | trip below balance |

## Result

The sense inverter trips below the latch's balance point in every case, by 71 to 111 mV. The buffers therefore do not meet the rule of Design review, case 2, which asks for a trip point above the balance point. The losing output stays below VDD/2 in every run, and its highest peak is 10.3 mV (ff_hot, 1.2 V, +1 mV). The losing latch node turns back below the balance point in every run. Its peak rises 10 mV past the trip point at ff_hot, 1.2 V, +1 mV, so the losing sense inverter switches partly. At ss_cold and 1.0 V the 5 ns evaluation ends undecided for +1 mV and -1 mV, and the 20 ns evaluation gives decision times of 8.80 ns and 8.80 ns.

## Other sense inverters

Each row gives the trip point of a sense inverter less the balance point above, in mV, from the same DC sweep. The first row is the default. The gate area is the sum of both devices' W times L, which the inverter adds to each latch node.

| nMOS | pMOS | gate area (um2) | tt, 1.2 V | ss_cold, 1.2 V | ss_hot, 1.2 V | ff_hot, 1.2 V | tt, 1.0 V | ss_cold, 1.0 V | ss_hot, 1.0 V | ff_hot, 1.0 V |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42/0.35 | 0.42/0.5 | 0.357 | -86 | -76 | -111 | -101 | -74 | -71 | -96 | -84 |
| 0.42/0.7 | 0.84/0.35 | 0.588 | +12 | -16 | +15 | +56 | -2 | -21 | -1 | +38 |
| 0.42/1 | 0.84/0.35 | 0.714 | +29 | -10 | +35 | +88 | +8 | -19 | +12 | +62 |
| 0.42/2 | 1.26/0.35 | 1.281 | +90 | +19 | +115 | +189 | +49 | +1 | +72 | +139 |
| 0.42/1 | 2/0.35x2 | 1.120 | +81 | +20 | +105 | +172 | +44 | +4 | +65 | +126 |
