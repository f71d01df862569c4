Comparator testbenches
======================

The double-tail comparator is measured by five ngspice decks in ``benches/`` and one bench command, ``python3 -m phetile.noise``. Signoff runs each of them on the extracted netlist at the corners, supplies and mismatch samples that the specification names, and holds the printed figures to the specification's limits. Signoff runs the ``decision``, ``energy`` and ``recovery`` decks at every corner of the locked table and the ``offset`` and ``yield`` decks at the corners, supplies and 40 fixed-seed mismatch samples that their rows name. The offset rows name all four corners at 1.0 V and 1.2 V, so the gate runs 320 offset searches. The ``recovery`` rows are the project's own, in ``signoff/double_tail_comparator.toml``. ``signoff sim ... --schematic`` runs them on the schematic (``build/double_tail_comparator/double_tail_comparator.spice``). The ``noise`` bench command runs on the extracted netlist at every corner at 1.0 V and 1.2 V.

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
     - VDD/2 plus half the differential input, switched 2 ns into the low phase (at 9 ns), 3 ns before the rising edge at 12 ns
   * - ``inn``
     - VDD/2 minus half the differential input, switched with ``inp``
   * - ``outp``, ``outn``
     - 5 fF to ``vss`` each

The comparator evaluates while ``clk`` is high and resets while it is low. Only the offset bench changes the clock, by holding it high for longer at each step of its search. The decision, yield and recovery decks switch the inputs as the table gives, the recovery deck from full scale. The energy deck holds the inputs, and the offset deck changes them between steps, each of which starts from the operating point.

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
   * - ``recovery``
     - deck
     - ``edge_fraction``, ``correct``, ``time_ns``
     - A full-scale input (``inp`` at VDD and ``inn`` at 0 V, or the mirror) through the first evaluation and 2 ns of reset, then 20 mV or 1 mV of the other sign, switched as the decision deck switches its input. One transient for each of the four cases. ``edge_fraction`` is the higher output at ``clk``'s rising crossing of VDD/2, as a share of VDD, over the four cases, and ``correct`` is 1 when the next evaluation of every case is decided for the new sign under the decision rule. ``time_ns`` is printed for each case that is, and is not judged. A missed case is echoed and never voids the run.
   * - ``noise``
     - command
     - ``input_mv``
     - An input-referred figure from transient noise (see below).

Every built deck is tested with stand-in comparators wrapped around the real schematic, or with ideal clocked comparators, in ``tests/test_benches.py``. Swapped outputs, outputs pinned to one side, a clock held low and a copy of ``outp`` on ``outn`` each fail the decision deck for the sign they break, and the energy deck fails on an undecided cycle. A capacitor of 95 fF, charged from ``vdd`` once a period by ideal switches and loaded by the deck's own 5 fF, gives C V^2 = 144 fJ at 1.2 V, and the energy deck reads it within 2 %. A capacitor of 10 fF from ``clk`` to ``vss`` inside the block adds C V^2 = 14.4 fJ at 1.2 V, within 2 %. An ideal comparator whose outputs fall through an RC of 7.0 ns or 7.45 ns after ``clk`` falls stands at exp(-5 ns / RC) of VDD at the next edge, 0.490 or 0.511, and the recovery deck reads it within 0.003 and passes the first and fails the second.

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

A transient run in ngspice has no device noise, so the noise bench adds white noise voltage sources in series with the gates. It is the command ``python3 -m phetile.noise``, which signoff runs once for each corner and supply with the netlist, the model header and a run folder in its environment (``$SIGNOFF_NETLIST``, ``$SIGNOFF_HEADER``, ``$SIGNOFF_DIR``, ``$SIGNOFF_VDD``, ``$SIGNOFF_TEMP``). The same options can be given on the command line. The command finds the devices of each group by their terminal nets, so it reads the schematic and the extracted netlist alike, sizes the sources, writes its own decks under the run folder and prints ``input_mv``. It also writes ``noise_sources.txt`` there, with the sizing instants, the capacitance of ``dip`` and ``din`` and every source.

Every deck of the bench drives the comparator with the clock edges, reset time and loads of the other benches (50 ps edges, 4.95 ns low, 5 fF on each output). Each run has one settling cycle at 0 V, and the input of the run steps in during the next reset, so every measured cycle starts from the same state. The sizing and gain runs keep the clock high for 19.95 ns, as the offset bench does, so a slow corner still regenerates. Each source is sized at an instant of the measured cycle where its device acts:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Devices
     - Sizing point
   * - input pair, first-stage tail, second-stage tail
     - start of evaluation, when ``clkd`` has risen to 0.9 VDD (``dip`` and ``din`` are then still at VDD)
   * - release devices
     - release point, when the latch nodes have risen to half their level at the regeneration point. At the regeneration point itself ``dip`` and ``din`` have fallen and the release devices are cut off.
   * - latch
     - regeneration point, when the mean of ``latp`` and ``latn`` meets the mean of ``senp`` and ``senn``, the sense inverters' trip point
   * - reset switches
     - no gate source (their noise enters as kT/C on ``dip`` and ``din``)

A comparator whose first stage runs from ``clk`` itself (the third sizing attempt's ``direct``) is read the same way, with ``clk`` in place of ``clkd``. Its evaluation starts once the drains, kicked above VDD by the reset switches' edge, have fallen back below VDD less 10 mV, because ``clk`` reaches 0.9 VDD before the tail node has discharged. Crossed sense inverters stay high while the latch is balanced, so with them the regeneration point is where the mean of the latch nodes reaches 0.95 of its highest level before the nodes part by 10 mV, the latch's balance level. The bench records every net that the comparator's devices touch, and switches between a side of the pair and the tail (``tailp``, ``tailn``) count with the tails.

The latch must be balanced at these instants. An extracted latch is not balanced at 0 V (it was 0.34 mV off at tt and 1.2 V), so the sizing cycle is run at the input that keeps the latch nodes within 10 mV of each other at the regeneration point, found by bisection within plus and minus 5 mV.

A device is sized alone, at the terminal voltages of its instant, with its drain at the end where the channel current leaves. Devices in parallel, such as the fingers that the extraction lists one by one, share one gate source of density sum(S_id) / sum(gm)^2, which gives their summed drain noise. gm comes from ``.op`` and the drain current noise S_id from ``.noise`` at 1 GHz, where flicker noise is negligible, so gamma = S_id / (4kT gm) and the source's white density is S = 4kT gamma / gm = S_id / gm^2. The source is the process that ``trnoise(NA NT 0 0)`` describes, independent Gaussian draws of rms NA = sqrt(S / (2 NT)) every NT = 15 ps joined by straight lines, which gives a flat band to 33 GHz. ``.noise`` shows the drain noise flat to 10 GHz. A source above 10 mV rms is refused, since it means that its devices were sized where they do not conduct. The one exception is a switch in deep triode, such as a first-stage tail driven by ``clk``, whose gds passes its gm: its gate source would come out over the bound while its channel conducts, so its noise is put across drain and source instead, as a current source of density S_id and rms sqrt(S_id / (2 NT)) driven from the same table. A device that is cut off has little gds as well and is still refused.

ngspice 45 draws ``trnoise`` from a pool that it seeds from its process id, and neither ``.option seed`` nor ``setseed`` nor ``rndseed`` repeats the draws, so a ``trnoise`` run cannot be repeated. The bench therefore draws the samples itself, from Python generators seeded by the bench's seed (1) and the name of each bundle's first device, writes them to a table (``noise/noise_table.txt`` in the run folder), and drives every gate source from one column of that table with the XSPICE ``filesource`` model. Two runs of the bench on the same netlist give the same figure to every printed digit (0.501384 mV on the extraction at tt and 1.2 V, twice). The table sets no time points, so ngspice reads the draws between its own steps, which the 5 ps step keeps well above the circuit's band. An NT that divides the 50 ps clock edge is still refused, so that the same NT also serves a ``trnoise`` source, which stops ngspice with "Timestep too small" at such an NT. The cross-checks below compare the table with ``trnoise``.

The reset switches are off during evaluation, and their noise is the charge that they leave on ``dip`` and ``din`` as they open. A current source inside the comparator puts a charge on each node in a 20 ps window with 5 ps edges once a cycle, from the instant at which ``clkd`` passes VDD/2. The charge is a fresh Gaussian draw for each node and cycle, with a standard deviation of sqrt(kT C), so the node moves by kT/C in variance. The draws come from the bench's generators as well, through a second table that holds each draw from 1 ns before its window until the next. C is measured on the same netlist: a known charge of 1 fC put on the node in the same window moves it by 1 fC / C.

The figure is read from 51 evaluation-only cycles at 0 V differential input, after one settling cycle, so its relative error is at most 10 %. Each cycle keeps the clock high until 0.5 ns after the read instant (rounded up to 0.5 ns) and then resets for 4.95 ns, so a cycle resets the latch soon after the read instant instead of after a full decision, whose memory would reach the next cycle. The bench reads v(latp) - v(latn) in every cycle at one instant, and ``input_mv`` is its standard deviation divided by the latch's gain at that instant. The gain comes from two deterministic runs at plus and minus 0.2 mV, and the read instant is the first at which the gain reaches 50, inside the latch's linear range. A gain that has the wrong sign or never reaches 50 fails the bench, and so does a spread over 150 mV at the read instant, which would lie outside the linear range.

Cross-checks
~~~~~~~~~~~~

``tests/test_noise.py`` holds the sizing to two checks. A 10 kOhm resistor's sized source (2.35 mV rms at NT = 15 ps) in series with the resistor into 0.1 pF gives a capacitor variance of 0.975 to 0.989 of kT/C over 6 us runs, and the source's own variance, read at its 15 ps draws, lies within 1 % of 4kTR / (2 NT). One latch nMOS at its regeneration point and one input-pair finger at the start of evaluation are each biased alone with a noiseless load, and ``.noise`` of the load node, integrated from 0.5 MHz to 33 GHz, is compared with the variance of the same node in a transient run with the sized gate source. They must agree within 20 %. For the latch device they agreed within 7 %, and a source of twice or half the amplitude, or a density given per band, fails the check. For the pair finger they agree within 7 % behind a second noiseless pole, but at its drain the transient reads 2.8 times the ``.noise`` variance. The gate source couples into the drain through the finger's 2.6 fF gate-drain capacitance over its whole 33 GHz band, which the device's own noise does not do. That case is kept as an expected failure, and the miss stays pending (``noise:pair_gate_feedthrough``): with drain current sources of gm times the same noise voltage in place of the gate sources, the bench read 0.30 and 0.36 mV on the schematic at tt and 1.2 V, against 0.62 to 0.74 mV with the gate sources. The probe-charge capacitance of ``dip`` on the schematic (10.09 fF) matches an AC measurement of the six devices on ``dip`` at the opening instant (10.08 fF). A 2/0.35 um nMOS switch with its gate at 1.2 V and 50 mV across it takes a channel source, and into 1 pF its transient variance is 0.96 of the ``.noise`` variance of the same node, which is 0.86 of kT/C (``test_channel_source_against_noise_analysis``).

At tt and 1.2 V, outside CI, the continuous figure is compared with a probit fit of decision counts at three inputs around the trip point (``runs/noise.md``).
