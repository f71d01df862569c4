Comparator testbenches
======================

The double-tail comparator is measured by four ngspice decks and one bench command in ``benches/``. Signoff runs each of them on the extracted netlist at the corners, supplies and mismatch samples that the specification names, and holds the printed figures to the specification's limits. The ``decision``, ``energy``, ``offset`` and ``yield`` decks are built. Signoff runs them on the comparator's extracted netlist, the first two at every corner of the locked table and the other two at the corners, supplies and 40 fixed-seed mismatch samples that their rows name. Signoff runs a row with samples at tt alone unless the row names its corners, and the locked offset rows name none, so ``signoff/double_tail_comparator.toml`` adds ``offset_sigma_every_corner`` and ``offset_sigma_nominal_every_corner``, which hold the same limits at all four corners at 1.0 V and 1.2 V. The gate thus runs 320 offset searches. ``signoff sim ... --schematic`` runs them on the schematic (``build/double_tail_comparator/double_tail_comparator.spice``). The ``noise`` bench is not built, and its row stays on the pending list.

Stimulus
--------

Every bench drives the comparator from the ideal sources below. They exist in the bench only and never in a cell netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Node
     - Source
   * - ``vdd``
     - ``{vdd}``, set by signoff for each run
   * - ``clk``
     - pulse from 0 V to VDD at 100 MHz, 50 % duty, with 50 ps rise and fall times
   * - ``inp``
     - VDD/2 plus half the differential input
   * - ``inn``
     - VDD/2 minus half the differential input
   * - ``outp``, ``outn``
     - 5 fF to ``vss`` each

The comparator evaluates while ``clk`` is high and resets while it is low. Only the offset bench changes the clock, by holding it high for longer at each step of its search.

Decisions
---------

A comparison is decided when one output (the winner) rises through VDD/2 while the other (the loser) stays below VDD/2 from the rising clock edge until the next reset. The decision time runs from ``clk`` crossing VDD/2 to the winner crossing VDD/2. Every bench applies this rule, and a run in which the loser crosses VDD/2 fails even if it falls back later. Where the bench knows the sign of the input, a decision for the wrong output also fails the run.

At the start of evaluation both latch nodes rise together from ground to the latch's balance point, and only then does one of them regenerate. The comparator's output buffers must therefore trip above that balance point. A buffer that trips below it puts a pulse on both outputs, and the first crossing would be timed as an early, false decision.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 56

   * - Bench
     - Kind
     - Prints
     - Method
   * - ``decision``
     - deck
     - ``time_ns``, once for each sign
     - One transient at +1 mV and one at -1 mV, each timed as a decision in the second evaluation, from 12 ns. The first evaluation is driven with the opposite sign, so the timed one starts from the other decision. A wrong winner, a loser crossing or no decision before the clock falls is echoed with the sign and ends ngspice with exit status 1, which voids the run.
   * - ``energy``
     - deck
     - ``per_comparison_fj``
     - At +1 mV, the charge drawn from the ``vdd`` supply over the second full clock period (12 ns to 22 ns), plus the charge that ``clk`` gives from the start of its rising edge to the start of its falling edge (12 ns to 17 ns), times VDD. The ideal clock source takes a gate's charge back on the falling edge, so its own v i integral over a period reads near zero, while a real clock driver draws that charge from its supply once a period. The measured cycle must be decided for ``outp`` as in the decision rule, otherwise the deck exits with status 1.
   * - ``offset``
     - deck
     - ``input_mv``, ``bracket_mv``, ``vth_first_mv``, ``vth_last_mv``
     - A search for the input at which the decision changes sign, in one ngspice run (see below).
   * - ``yield``
     - deck
     - ``resolved``
     - 1 when +20 mV and -20 mV are each decided correctly within 5 ns of the rising clock edge, otherwise 0. Each sign is one transient with the decision deck's timing, so the judged evaluation follows a decision of the other sign. The winner must be above VDD/2 5 ns after ``clk`` crosses VDD/2, and the loser below VDD/2 from that edge to reset. A wrong, late or missing decision is echoed and counts 0, and it never voids the run.
   * - ``noise``
     - command
     - ``input_mv``
     - An input-referred figure from transient noise (see below).

Every built deck is tested with stand-in comparators wrapped around the real schematic, or with ideal clocked comparators, in ``tests/test_benches.py``. Swapped outputs, outputs pinned to one side, a clock held low and a copy of ``outp`` on ``outn`` each fail the decision deck for the sign they break, and the energy deck fails on an undecided cycle. A capacitor of 95 fF, charged from ``vdd`` once a period by ideal switches and loaded by the deck's own 5 fF, gives C V^2 = 144 fJ at 1.2 V, and the energy deck reads it within 2 %. A capacitor of 10 fF from ``clk`` to ``vss`` inside the block adds C V^2 = 14.4 fJ at 1.2 V, within 2 %.

Offset search
-------------

The offset bench bisects a bracket on the differential input that starts at plus and minus 200 mV, wide enough to hold the half-width fault. Both ends are evaluated first, and each must be decided correctly (``outp`` at the positive end, ``outn`` at the negative end). Each further step evaluates the centre of the bracket and moves the end that gave the same decision to it. The input is stepped with ``alterparam``, with a ``reset`` before each step, so the whole search is one ngspice run of 14 steps, and the final bracket is 0.098 mV wide. A step is one reset and one evaluation in which ``clk`` stays high for up to 20 ns. Two ``stop when`` breakpoints end the transient once either output passes 0.9 VDD, so a decided step costs only its decision. The bench prints the centre of the final bracket as ``input_mv``, its width as ``bracket_mv`` and ``ties`` (1 where a tie ended the search).

A step is judged on each output's peak and final value. One output above VDD/2 at the end, with the other below VDD/2 throughout, is a decision. Both outputs past VDD/2, or a winner that falls back below it, fails the sample, as in every bench. The search must cost at most 10 s of CPU a sample on the extracted netlist. On the schematic it took 1.1 s a sample at tt and 1.2 V, 1.6 s at ss_cold and 1.0 V and 1.0 s at ff_hot and 1.0 V, and the yield bench took 1.4 s a sample. These are the user and system time of ``signoff sim`` for 40 samples on two cores, divided by 40 (``runs/ci_budget.md``).

A run is one mismatch sample, and the search is only valid if that mismatch holds for every step. The sign-off command states that a run keeps its mismatch across ``alterparam`` and ``reset``, but a search that drew new mismatch at each step would read a sigma well below the true one. The deck therefore prints ngspice's ``show m : delvto`` table, the threshold shift that the kit draws for every MOS device (with the corner's own shift), at the first and at the last step. Signoff runs ``benches/offset_mismatch.py`` after each search (the bench's ``post``). It reads both tables from the log, fails the sample if any device's shift differs, and prints ``vth_first_mv`` and ``vth_last_mv`` of the first nMOS whose gate is on ``inp`` in the netlist that the run was handed. The device is found by its gate rather than by its name, because signoff renumbers the devices of an extracted netlist.

A step that is still undecided at the end of its evaluation is a tie. A tie ends the search, with the bracket centre as the offset, only when both ends have given correct, opposite decisions and the bracket is narrower than 0.5 mV. Any other tie, or an end that is undecided or decided wrongly, fails the sample and with it the row. A comparator that never decides is therefore never reported as zero offset. The bench reads every step with ``vecmax`` and the last point of each output rather than with ``meas``, so no measure can fail on a tie, and the bench lists nothing in ``may_fail``.

Because the sense inverters trip below the latch's balance point (``runs/trip_point.md``), a step within about a millivolt of the trip point can leave the latch near its balance long enough for both sense inverters to switch, and both outputs rise. The bench fails such a sample, as the decision rule asks. In the sign-off run of the schematic this happened to 12 of 40 samples at ff_hot and 1.0 V and to 1 of 40 at tt and 1.2 V, so signoff gives the offset rows no figure (``signoff/pending``). In the 500-sample run it happened to 168 and 292 samples at ff_hot and 1.0 V and 1.2 V, 9 and 35 at ss_hot, and 5 at tt and 1.2 V (``runs/montecarlo.md``).

Monte Carlo
-----------

Sign-off holds the offset and yield rows to 40 fixed-seed samples on every run, the offset at every corner and both supplies. ``make montecarlo`` runs 500 samples outside CI with ``signoff sim``: the offset bench at all four corners at 1.0 V and 1.2 V, and the yield bench at ss_cold and ss_hot at 1.0 V, into ``build/montecarlo``. It takes about 1.5 CPU hours and is started in the background. Sample n of a run has the ngspice seed n, so samples 1 to 40 are those of sign-off.

``python3 -m phetile.montecarlo build/montecarlo`` then writes ``runs/montecarlo.md`` and a histogram of each offset run under ``runs/montecarlo/``. It reads each sample's figure from its ngspice log and its seed from its deck, and gives for each corner and supply the mean, the sigma with its 95 % confidence interval from the chi-square distribution, and the yield with its two-sided 95 % Clopper-Pearson interval and one-sided lower bound, each with the command and the seed range that made it. A sample whose run failed is listed apart and fails its row, as in sign-off, and the statistics are given over the samples that decided. Where signoff's ``spec/values.csv`` holds a figure for the same samples, the report compares it with its own and exits with status 1 if they differ by more than one part in a million. It also exits with status 1 on any log, deck or folder that it cannot read.

Noise
-----

A transient run in ngspice has no device noise, so the noise bench adds ``trnoise`` voltage sources in series with the gates. It is a bench command that reads the extracted netlist that signoff hands it, sizes the sources, writes its own decks and prints ``input_mv``. Each source is sized at the point where its device acts:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Sizing point
   * - input pair, tail switches
     - start of evaluation (``clk`` high, ``dip`` and ``din`` at VDD, inputs at VDD/2)
   * - latch, release devices
     - balanced regeneration point, the instant in a 0 V input run at which the latch nodes cross their trip point
   * - reset switches
     - no gate source (their noise enters as kT/C on ``dip`` and ``din``)

A source has the white density S = 4kT gamma/gm of its device, with gm from the operating point and gamma from ``.noise`` of the same device at the same bias. It is written as ``trnoise(NA NT 0 0)`` with NA = sqrt(S / (2 NT)). NT is set from the noise bandwidth that ``.noise`` shows, and it must not divide the clock's edge time evenly, because ngspice then stops with "Timestep too small". A source above 10 mV rms is refused and the command exits non-zero, since a source that large means its device was sized where it does not conduct.

The reset switches are off during evaluation, and their noise is the charge that they leave on ``dip`` and ``din`` when reset ends. Every cycle therefore starts with ``dip`` and ``din`` at VDD plus independent random offsets, drawn afresh for each node and each cycle, of variance kT/C with C the node's capacitance in the extracted netlist.

Decision counts are not used as the figure, because a run that CI can afford gives too few decisions an input and ``trnoise`` does not repeat between runs. The bench instead runs a fixed count of evaluation-only cycles at 0 V differential input and reads the latch differential at one fixed instant inside the latch's linear range. Its standard deviation, divided by the gain at the same instant, is ``input_mv``. The gain comes from two deterministic runs at plus and minus a small input, with the noise sources and the reset offsets off. The cycle count is set for a relative error of 10 % or less and is at least 50, and the bench records the count and its CPU time.

Two cross-checks stand beside the bench. The first biases one input device and one latch device at their sizing points and compares the output variance from ``.noise``, integrated over the band of the source, with the variance of the same node in a transient run with the sized source. The two must agree within 20 %. The second compares the continuous figure once, at tt and 1.2 V and outside CI, with a probit fit of decision counts at three inputs around the trip point, and its result is kept in ``runs/``.
