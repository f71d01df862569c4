Design review
=============

The first table is the project's record of *Design review of the plan* (findings 1 to 13) and of *Cases from a second review of the plan* (cases 1 to 4), with one row for a fault found on the extraction (Recovery). Each row gives the failing case, its severity, the fix taken or the reason for none, and the test or run that covers it.

The fixes built so far are the input pair's placement pattern (finding 7), the planted centroid fault with its check (finding 6), the decision rule of the built benches (case 2), the sizing study's offset budget, junctions and wiring (findings 3, 4 and 11), and the noise bench (findings 1, 2 and 13, case 4). Every other fix below is a decision for parts that are not built yet or is built as its row states, and a row whose test or run is missing names the key that holds it in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Finding 1
     - Sized at clock high, the latch nMOS is cut off (gm down to 1e-13 S) because the release devices hold the latch nodes near ground. Its gate source comes out at volts rms and every decision is random.
     - serious
     - Each source is sized where its device acts. The pair and tails are sized at the start of evaluation, the latch and release devices at the balanced regeneration point (reset devices as in case 4). A source above 10 mV rms is refused.
     - ``phetile.noise`` sizes each group at its own instant (doc/benches.rst, section Noise), with the release devices at the release point, since they are cut off at the regeneration point. ``test_amplitude_bound`` refuses a source just over 10 mV and ``test_noise_analysis_against_transient`` compares ``.noise`` with the transient for one latch device and one pair finger in ``tests/test_noise.py``. The pair finger misses at its drain (``noise:pair_gate_feedthrough``). A switch in deep triode whose gate source would be over the bound, such as a tail on ``clk``, takes a current source across its channel instead, and a cut-off device is still refused (``test_a_switch_in_triode_takes_a_channel_source``, ``test_channel_needs_both_triode_and_an_oversized_gate_source``).
   * - Finding 2
     - At about 3 s of CPU a cycle, a 60 s run gives 6 decisions an input. A probit fit on so few counts often carries no information, and trnoise does not repeat, so a row that is met would fail at random.
     - serious
     - The gate uses a continuous figure, the latch differential at a fixed instant over at least 50 evaluation-only cycles divided by the deterministic gain, with the cycle count set for 10 % and its CPU time recorded. The probit fit stays as a second method at tt, outside CI.
     - ``phetile.noise`` reads 51 evaluation-only cycles for a relative error of 10 %, and the gain from runs at plus and minus 0.2 mV (``tests/test_noise.py``). Because ``trnoise`` in ngspice 45 cannot be seeded, the bench draws its noise from generators of a fixed seed and feeds it through a ``filesource`` table, so a run repeats to every digit (``test_tables_repeat_for_a_seed``). A noise run takes 60 to 90 s of CPU on the extracted netlist (``runs/ci_budget.md``). The comparison of the two methods is in ``runs/noise.md``.
   * - Finding 3
     - The offset budget counted the input pair alone (4.1 mV at 6/0.6). A latch pMOS pair at 2/0.35 adds 3.7 mV at a sensitivity of 0.2 and the release pair 1.4 mV, 5.7 mV in quadrature, and a 40-sample sigma can read 1.18 times the true value.
     - serious
     - Every device is budgeted with its own mismatch coefficient and measured sensitivity. The target is a true sigma of 4.2 mV, and candidates are judged by a 40-sample Monte Carlo of the whole comparator.
     - The sizing study's offset budget and its 40-sample Monte Carlo of every candidate (``runs/sizing.md``), and ``test_sensitivity_budget_against_a_direct_montecarlo`` in ``tests/test_sizing.py``. The offset bench itself is not built (``double_tail_comparator:spec:offset_sigma``).
   * - Finding 4
     - Extraction uses up the start point's margins. At ff and 125 C each fF on ``dip`` or ``din`` costs 4.8 fJ, so the 8 fJ energy margin lasts 1.7 fF, and 3 fF a node adds 0.5 ns at ss, -40 C and 1.08 V against a 0.46 ns margin.
     - serious
     - The sizing netlists carry junction areas from the drawn geometry and 2 fF of wiring on each critical node. The study's named levers are the second-stage crowbar current, the clock buffer and a dynamic-bias first stage.
     - The sizing study (``runs/sizing.md``) carries the drawn junctions and the input pair's extracted 6.35 fF on ``dip`` and ``din``. No candidate meets both rows, and the rows stay open (``double_tail_comparator:spec:energy``, ``double_tail_comparator:spec:decision_time``). The dynamic-bias first stage was not tried (``unbuilt:sizing:dynamic_bias``).
   * - Finding 5
     - Five corners, two supplies and 40 samples came to about 118 CPU minutes, which does not fit 60 minutes even on 2 cores, and to about 216 with a usable noise bench.
     - serious
     - CI holds four corners. Offset sigma is held at 1.0 V on tt, ss_cold and ff_hot and at 1.2 V on tt, and the rest by ``make montecarlo`` and ``make crossings``. The offset search costs at most 10 s of CPU a sample, for about 70 CPU minutes in all.
     - ``runs/ci_budget.md`` holds the measured gate at commit ea3a79c, with every bench on the extracted netlist, the offset rows at all four corners and both supplies and the noise bench at every corner: 420 s of wall time and 1903 s of CPU on 8 cores. The offset search takes about 2 s of CPU a sample on the schematic.
   * - Finding 6
     - ``DABBAD`` and ``DBAABD`` read the same backwards, so a patch that mirrors a row draws the same GDS, and swapping the groups of row 2 leaves both centroids where they were. The planted fault could never be caught.
     - serious
     - The patch draws every row with the first row's letters (``DABABD/DABABD``), which moves the A centroid by one pitch. A test holds that each planted pattern fault moves a centroid by at least one pitch.
     - ``test_planted_patch_moves_a_centroid_by_a_pitch`` in ``tests/test_centroid.py``, the centroid check's cases in ``tests/cases/centroid_layouts.csv``, and signoff's ``faults`` check on ``centroid_pattern``.
   * - Finding 7
     - The vertical mirror of ``DABBAD/DBAABD`` maps A onto A, so ``dip`` and ``din`` cannot be drawn as mirror images. In a schematic at ss, -40 C and 1.08 V, 0.2 fF more on one drain cost 0.17 ns, and 0.5 fF flipped a +1 mV decision.
     - serious
     - The input pair is drawn as ``DABABD/DBABAD``, whose mirror swaps A and B. This is built in the ``input_pair`` cell. ``make check-symmetry`` will fail unless mirrored nets carry the same extracted capacitance within 0.1 fF.
     - ``make check-symmetry`` (``phetile.checks.symmetry``) runs in ``make check`` after sign-off on the comparator's extracted netlist, with its tests in ``tests/test_layout_checks.py``. The comparator passes it (``runs/comparator_layout.md``).
   * - Finding 8
     - At ss_cold and 1.0 V a 1 mV input takes 4.78 ns to decide. The search's late steps, down to 24 uV, stay undecided in a 5 ns evaluation and void the run or bias the result.
     - serious
     - The offset bench evaluates each step for up to 20 ns. An undecided step is a tie that ends the search, with the bracket printed and the step's measure listed in ``may_fail``. Case 3 narrows when a tie is accepted.
     - ``benches/offset.sp`` evaluates each step for up to 20 ns. ``test_tie_under_half_a_millivolt_ends_the_search`` and ``test_tie_over_half_a_millivolt_fails_the_sample`` in ``tests/test_benches.py`` force an ideal comparator to tie near its trip point.
   * - Finding 9
     - Side-by-side groups share their y centroid, so a y gradient has no reference offset to compare against. With the gradient on every device, the mirrored latch and release pairs keep about 18 % of the side-by-side offset under an x gradient, against a 2 % bar.
     - serious
     - Acceptance is held with the gradient on the pair only, against ``DAABBD/DAABBD`` along x and at 45 degrees and against the stacked ``DAAAAD/DBBBBD`` along y. The offset with the gradient on every device is printed as a separate figure.
     - Not built. The gradient study's tests (``unbuilt:study:gradient``).
   * - Finding 10
     - A clean ``make`` runs before ``signoff run``, so the datasheet's inputs do not exist yet, and its noise figure changes on every run. The behavioural Verilog has no generator to rebuild it from.
     - serious
     - The datasheet is made after a full sign-off run and committed with the run it names, and CI form-tests a fresh copy. Neither the datasheet nor the Verilog is held by ``[[rebuilt]]``.
     - Not built. The datasheet's form test (``unbuilt:view:datasheet``).
   * - Finding 11
     - In a schematic, narrowing the tail switch from 4 um to 0.42 um raised the ss_cold decision time only from 2.17 ns to 3.28 ns, so a fast enough design meets 3 ns with the fault in place.
     - minor
     - The faulted figure is recorded at every corner. If it still meets 3 ns, the fault is listed as a miss with that figure. The design is not slowed to catch it.
     - The faulted decision time of every candidate at every corner, on the schematic, in ``runs/sizing.md``. The ``tail_switch`` fault (``tests/faults/tail_switch_short.patch``) narrows the drawn tail, and ``test_the_tail_fault_narrows_the_drawn_tail`` holds that it changes the drawing. Signoff cannot judge it while the clean layout misses the row, so it stays pending with the faulted figures (``double_tail_comparator:faults:tail_switch``).
   * - Finding 12
     - With one group of the pair at half width (0.75 um units), the offset at tt and 1.2 V is about 55 mV, so a bracket of plus and minus 50 mV never contains it.
     - minor
     - The offset search's bracket starts at plus and minus 200 mV.
     - The ``half_width`` fault (``tests/faults/half_width.patch``) draws the four A units of the 4/0.35 um pair at half width. Signoff's ``faults`` check catches it on the extracted comparator: ``offset_mean`` read 31.1 mV at tt and 1.2 V under the fault. ``test_half_width_fault_moves_the_offset_past_the_limit`` applies it on the schematic.
   * - Finding 13
     - With 50 ps clock edges, a trnoise time step of 2 ps makes ngspice stop with "Timestep too small".
     - minor
     - NT must not divide the clock's edge time evenly, and a test holds this.
     - ``check_nt`` refuses an NT that divides the 50 ps edge, and ``test_noise_step_dividing_an_edge_is_refused`` tries 25, 10 and 5 ps. The bench uses 15 ps. The window that puts the kT/C charge on ``dip`` and ``din`` has 5 ps edges, because 1 ps edges stopped one run at tt and 1.2 V.
   * - Case 1
     - If ``reset`` re-evaluates the random parameters of the ``_mm`` sections, each step of the offset search sees new mismatch, and a true sigma of 6 mV reads about 4 mV.
     - serious, if it occurs
     - The sign-off command's documentation states that a run is one sample and keeps its mismatch across ``alterparam`` and ``reset``, so the search is kept. The offset bench prints the threshold of one input device at the first and last step and fails the sample if the two differ.
     - ``benches/offset.sp`` prints the ``delvto`` of ``XA1`` at its first and last step and fails the sample if they differ. ``test_offset_holds_the_mismatch_draw_across_reset`` runs it on a seeded sample.
   * - Case 2
     - At the start of evaluation the two latch nodes rise together from ground to their balance point before either wins. Output buffers that switch below that point put a pulse on both outputs, and the bench would time the loser's brief crossing as an early decision.
     - serious
     - In every bench a decision is the winner above VDD/2 with the loser below VDD/2 until reset, and a run in which the loser crosses VDD/2 fails. The output buffers must trip above the latch's balance point.
     - The ``decision`` and ``energy`` benches apply the rule, and ``test_decision_fails_on_a_wrong_or_missing_output`` in ``tests/test_benches.py`` drives them with both outputs rising. ``python3 -m phetile.studies.trip`` (``make trip``, ``runs/trip_point.md``, ``tests/test_trip.py``) runs the comparator at 1 mV of either sign at every corner: the losing output stays below VDD/2, but the sense inverter trips 71 to 111 mV below the balance point, so the rule is missed and stays pending (``review2:decision_both_outputs``).
   * - Case 3
     - A sample that never decides is undecided at the first step (0 mV), which the search takes as a tie at the bracket centre. Dead samples then report zero offset and pull sigma down.
     - serious
     - A tie is accepted only after correct, opposite decisions at both bracket ends and once the bracket is narrower than 0.5 mV. Otherwise the sample fails, and the row with it.
     - ``benches/offset.sp`` applies the rule. ``tests/test_benches.py`` fails a comparator that never decides, one with swapped outputs and one with both outputs rising, and holds the 0.5 mV bracket from both sides.
   * - Case 4
     - Sized at clock high, the reset switches are off and their gate sources are refused by the 10 mV rule, so the noise bench as planned cannot run. Their real noise is the kT/C left on ``dip`` and ``din`` when reset ends, about 0.86 mV rms differential for 15 fF at 125 C, or about 0.2 mV at the input for a first-stage gain of 4.
     - serious
     - Each noise cycle starts from independent random offsets on ``dip`` and ``din`` of variance kT/C, with C from the extracted node capacitance. The reset devices get no gate sources.
     - ``phetile.noise`` puts a fresh Gaussian charge of standard deviation sqrt(kT C) on ``dip`` and on ``din`` in a 20 ps window once a cycle, as the reset switches open, with C measured on the same netlist by a known 1 fC charge, and the reset switches get no gate sources. On the extraction at tt and 1.2 V the nodes read 20.3 and 20.4 fF, for 0.45 mV rms each (``noise_sources.txt`` of ``signoff sim signoff/double_tail_comparator.toml noise --corner tt --at vdd=1.2``).
   * - Recovery
     - After a full-scale input, 1 mV of the other sign was decided wrongly at ss and 1.0 to 1.08 V.
     - serious
     - Reset switches 0.6/0.35, sense pMOS 0.42/0.35, latch nMOS 0.55/0.35.
     - The ``recovery`` rows of ``signoff/double_tail_comparator.toml``.

Review of the compiler's ring, reach and junctions
--------------------------------------------------

The array command was changed to draw its p-tap ring by default, to refuse arrays that the ring cannot keep within LU.2, to merge the NPC of close gate contacts, to count gate edges in ``pd`` and ``ps``, and to move the pattern and the centroid verdict from the position record to the netlist's header. The verdict's new place departs from Phetile architecture, section "Array compiler", which has the record say whether the groups share a centroid. One fresh reviewer read commits fd3386f and 412855e against the architecture and the requirements. It drew the size cases, 20 further cells and 40 random legal patterns, ran ``signoff run --only drc,lvs`` and ``signoff extract`` on them, and probed the LU.2 reach with the refusal lifted. It did not run extraction with parasitics, simulate the new junctions in ngspice, or run ``make check-layout`` or the faults. Every cell it drew passed DRC and LVS, and every net but ``vss`` had the same junction sums as Magic's extraction.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Ring 1
     - A p-tap reaches about 14.8 um in Magic's LU.2 rule. Six bare input pairs placed in one ring of 36.4 by 36.6 um (1331 um2, inside the 1500 um2 area row) gave 4 LU.2 markers, so a square comparator in one outer ring fails.
     - serious
     - The comparator's layout must keep every source and drain within 14.5 um of a p-tap, through the input pair's own ring, the block's aspect or tap rows inside the outer ring. The guard-ring check is to require that reach as well as the closed outer ring. Signoff's DRC holds LU.2 on the comparator cell in any case.
     - The comparator draws the pair bare inside its one ring, with tap strips in its row cells, and ``layout`` refuses a pair diffusion more than 14.5 um inside the ring. Signoff's DRC passes LU.2 and LU.3 on the block (``runs/comparator_layout.md``).
   * - Ring 2
     - ``phetile.cells.input_pair`` gives no way to draw the pair bare, so the comparator would nest the pair's ring in its own. The pair's ring costs 55 um2 (238 against 183 um2), 3.7 % of the area row.
     - minor
     - Whether the pair keeps its ring is decided with the comparator's layout, together with Ring 1, and its area is counted there.
     - The pair is drawn bare in the comparator, so its ring's 55 um2 is not spent there. The block measures 706 um2 (``runs/comparator_layout.md``).
   * - Ring 3
     - The reach was measured from whole units, channels included, so ``ABA/BAB`` with 9 um gates (nf 1, W 28) was refused at 17.64 um although it passes Magic's LU.2.
     - minor
     - The reach is measured from the source and drain regions, which Magic's rule measures. The case is drawn and passes DRC and LVS (``runs/array_sizes.md``).
     - ``test_channel_is_left_out_of_the_reach`` and ``test_reach_is_measured_on_the_drawn_sources_and_drains`` in ``tests/test_sizes.py``.
   * - Ring 4
     - The architecture has the position record carry the centroid verdict, which now sits in the netlist's header. ``Cell.place`` copies boxes, labels and devices but not notes, so a parent cell loses the verdict and the bare array's warning.
     - minor
     - The record stays a plain CSV table, which every reader takes without options, and the verdict stays in the netlist's header. A cell that places an array writes its own header notes in its own frame, because the placed array's centroids are in the array's frame.
     - ``test_netlist_header_names_pattern_and_verdict`` in ``tests/test_array.py``. The comparator's header is not built.
   * - Ring 5
     - The probe records behind the 14.5 um limit were not committed, and the bare-array DRC record still named ``--ring``.
     - minor
     - Both were committed in f87c836, with the probe's script and results.
     - ``runs/array_sizes.md`` and ``runs/array_dabbad_drc.md``.
   * - Ring 6
     - The removed ``--ring`` option was refused as "give one pattern".
     - minor
     - An unknown option is refused by name.
     - ``test_removed_ring_option_is_named`` in ``tests/test_sizes.py``.
   * - Ring 7
     - Two tests re-ran npc.2 with KLayout's space check, which is a rule that signoff checks. The junction hand calculations held two fingers only, and the comparison with extraction the input pair only.
     - minor
     - The two npc tests were removed, and npc.2 is held by signoff on ``array_min_nf1`` and ``array_min_nf3``. A hand calculation of a flipped single finger was added, and the comparison with extraction covers ``array_min_nf3`` and ``array_three`` too.
     - ``test_single_flipped_finger`` and ``test_junctions_match_the_extraction`` in ``tests/test_junctions.py``.
   * - Ring 8
     - With B's gate on A's drain (a current mirror), ``Array.build`` raised ``KeyError: 'da'`` because the row's letter map renamed ``da`` away. This was in the compiler before the change.
     - minor
     - A net that the letter map drops keeps its track in base order. The case passes DRC and LVS (``runs/array_sizes.md``).
     - ``test_gate_on_another_groups_drain_keeps_its_track`` in ``tests/test_array.py``.

Review of the bias branch and the clocked sense stage
-----------------------------------------------------

The second sizing attempt added three topologies to the study: ``limited`` (a bias branch inside the block and a current limiter in series with each tail switch), ``limited_latch`` (the limiter on the second-stage tail only) and ``keeper`` (clocked sense inverters with pMOS keepers). Each changes the topology of Phetile architecture, section "Double-tail comparator", so one fresh reviewer was given the requirements, the architecture and the new topologies, and worked the worst corners through them with its own decks, about 300 ngspice runs in all. It looked at start-up of the bias branch, headroom at 1.0 V, the tail fault and the offset that the branch adds. None of the three topologies was adopted, so the comparator stays in the architecture's ``release`` topology, and the findings below are recorded against the candidates that carry them.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Bias 1
     - ``T1L`` mirrors ``YN`` at a ratio of 8 to 19, not the 54 that the widths give, because the two differ in length (1 um against 0.35 um). The limit binds at ss_cold, where the first stage needs all its current. The reviewer's runs gave a decision of 4.10 ns at tt, none at ss_cold, 4.85 ns at ss_hot and 3.61 ns at ff_hot for ``limited``, against 2.25, 4.22, 2.50 and 1.78 ns for ``limited_latch`` and 2.12, 3.98, 2.34 and 1.64 ns for ``release``. The first stage discharges ``dip`` and ``din`` fully in any case, so the limit saves no charge there.
     - serious
     - ``limited`` is not adopted and stays in the study as a losing candidate.
     - Decision table of ``runs/sizing_second_tables.md``, rows ``second_limited`` and ``second_limited_latch``.
   * - Bias 2
     - At ss_cold, 1.0 V and 20 mV, the drop across ``T1L`` cuts the first stage's current to 0.58 of the unlimited one and no decision came within 5 ns. ``limited_latch`` did not decide within 5 ns either, and ``release`` took 6.23 ns, so the yield row has to be won back in the first stage, which no limiter helps.
     - serious
     - Neither limited topology is adopted. The yield row stays on ``signoff/pending`` with the default's figure, and the first stage is the lever of a third attempt.
     - Table "Decision time (ns) at 20 mV and 1.0 V" of ``runs/sizing_second_tables.md``, which now reads the decision over a 20 ns evaluation.
   * - Bias 3
     - The limiters were to cut the charge drawn at ff_hot, but ``limited`` and ``limited_latch`` draw more than ``release`` at every corner (reviewer's runs, fJ, ``release``, ``limited_latch``, ``limited``): 169.7, 178.8 and 229.6 at tt, 162.2, 168.3 and 199.6 at ss_cold, 178.1, 182.6 and 221.9 at ss_hot, 213.2, 221.5 and 282.4 at ff_hot. The limit of ``T2L`` lies between 61 and 98 uA at every corner, far above what the latch draws, so it cannot bind at ff_hot alone, and the branch adds 10 to 16 fJ of static energy.
     - serious
     - Not adopted. The limiter is a poor lever because the bias current follows the corner as the load's current does.
     - Energy tables of ``runs/sizing_second_tables.md``, with the ``bias`` branch split out.
   * - Bias 4
     - With ``T1L`` in series, the first-stage tail fault (``T1`` at 0.42/0.35 um) slowed the decision by only 3.5 to 7 %, against 37 to 48 % in ``release``, so the planted tail fault would no longer be seen. ``limited_latch`` keeps it visible.
     - serious
     - Not adopted, so the tail fault keeps its effect on the default.
     - Tail-fault table of ``runs/sizing_second_tables.md``.
   * - Bias 5
     - ``keeper`` at ss_hot and 1.0 V, with +20 mV on consecutive cycles: the reset was not complete by the next clock edge, ``senp`` floated at 0.21 to 0.37 V and ``outp`` stayed high through reset.
     - serious
     - ``keeper`` is not adopted. The same incomplete reset was then found in the ``release`` default with the 0.42/0.5 reset switches, at ss_hot and ss_cold at 1.0 V, where ``dip`` does not return above the release devices' threshold within the 5 ns reset. The study now measures the higher output at the end of reset after a 20 mV decision at every corner, ranks it with the rows against VDD/2, and the new default takes shorter reset switches (``runs/sizing.md``, section "Second attempt").
     - ``test_reset_level_against_a_clocked_run`` and ``test_reset_level_fails_without_a_decision`` in ``tests/test_sizing.py``, and the reset table of ``runs/sizing_second_tables.md``.
   * - Bias 6
     - Under a running clock the branch settles 9 to 16 cycles later than from a slow ramp, and ``vbn`` ripples by 17 to 43 mV with the clock.
     - minor
     - Not adopted, so no fix. A limited topology would need the comparator held in reset until the branch has settled.
     - None.
   * - Bias 7
     - Checked without a fault: the branch has no state without current and started at every corner and supply, its current agreed with the hand calculation, the offset that it adds was nil within the spread of 12 seeds, and in ``keeper`` the losing output never came near VDD/2 at 1 mV.
     - none
     - None needed.
     - ``tests/test_bias.py`` and ``runs/sizing_bias.md`` for start-up and the hand calculation.

Review of the comparator's layout
---------------------------------

Laying the comparator out departed from Phetile architecture, section "Double-tail comparator", and added to it, in five places:

* one core row cell holds every device but the input pair and the clock buffer, whose own row cell sits flipped on top of the core, rather than the block placing the separately signed-off cells
* the drawn point widens the reset switches and ``CK2N``
* the offset bench's mismatch check moved into a ``post`` script
* the compiler gained ``drain_spacing``
* the half-width fault moved into the compiler

One fresh reviewer read commits 9c5cb48 to f4adb55 against the architecture, the requirements and *Design review of the plan*. It ran DRC, LVS and extraction of the committed block, drew 12 other sizes of it through scratch configurations (every one clean in DRC, LU.2 and LU.3 included, and in LVS), applied the half-width patch to a copy, simulated the nominal offset on the extraction, and probed the post script with a configuration whose post exits 1. It did not run the 40-sample rows, the faults, the yield bench or pytest.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Layout 1
     - The extracted figures of ``runs/comparator_layout.md`` and of ``signoff/pending`` came from a layout older than the tree: a fresh extraction gave ``latp`` 6.898 and ``latn`` 6.862 fF against the report's 6.767 and 6.225.
     - serious
     - The report and the pending rows were written again from a sign-off run of the committed layout, and the report's generator refuses a sign-off run older than the GDS.
     - ``test_a_report_older_than_the_layout_is_refused`` in ``tests/test_comparator_layout.py``.
   * - Layout 2
     - The centroid check runs on ``input_pair`` alone, so the pair that the comparator draws (bare, moved, its labels dropped) is never held to its common centroid, and the comparator's position record is never compared with its GDS.
     - serious
     - The comparator is now in ``PAIR_CELLS``. Its module names the pair's pattern, nets and body, and asks the check to leave out the units whose gate is on no group of the pair and not on the body, and the record entries without a group.
     - ``test_the_comparators_pair_passes_among_its_other_devices`` and ``test_the_comparator_fails_a_strict_check`` in ``tests/test_centroid.py``, and ``test_the_centroid_fault_breaks_the_comparators_pair`` in ``tests/test_layout_checks.py``.
   * - Layout 3
     - ``runs/sizing.md`` did not record the drawn point or the reset failure that led to it.
     - minor
     - ``runs/sizing.md`` now has a section "Drawn point" that names the change and its reason, and says that the figures behind it came from scratch runs.
     - None beyond the section.
   * - Layout 4
     - The half-width patch draws illegal geometry: the narrow units' contacts overlap their full-width neighbours' in shared columns, so 8 rule groups fail DRC, while LVS and extraction pass.
     - minor
     - The patch's header now says that its layout is not clean in DRC and that the fault is judged on the simulated row alone.
     - None.
   * - Layout 5
     - ``dip`` and ``din`` differ by 0.096 fF, 4 aF inside the symmetry rule, while single couplings differ by more (to ``tail`` 3.552 against 3.662 fF), and the ``tail`` exit sits at x = +315 nm, off the axis.
     - minor
     - Two mirrored ``tail`` joins were tried and made ``inp`` and ``inn`` differ by 0.113 fF, so the single join stays. ``make check-symmetry`` now holds all four pairs on every run.
     - ``make check-symmetry`` in ``make check``.
   * - Layout 6
     - The post script stops at the first line it does not know, so a table cut by a stray line would lose devices in both steps without an error.
     - minor
     - The script now fails unless each table lists as many of the comparator's devices as its netlist holds. The yield bench has no such check, because a changed draw there cannot shrink a figure the way it shrinks a sigma.
     - ``test_a_table_short_of_a_device_fails`` in ``tests/test_benches.py``.
   * - Layout 7
     - The row cells ``latch``, ``reset_switch``, ``clock_buffer`` and ``output_buffer`` are signed off but not instanced in the block.
     - minor
     - They stay as stand-alone cases of the router, which ``doc/comparator.rst`` now says. Their sign-off costs a few seconds.
     - None.

Review of the third attempt's topology
--------------------------------------

The third sizing attempt changes the topology of Phetile architecture, section "Double-tail comparator". The chosen point runs the first-stage tail ``T1`` and the reset switches ``RP`` and ``RN`` from ``clk`` itself, drops ``CK2`` and ``clkd``, crosses the sense nMOS sources (``SPN`` on ``latn``, ``SNN`` on ``latp``) and widens the release devices. The study also judged ``stopped``, in which the latch's decision cuts the losing side of the pair from the tail, and ``feedback``, the published low-voltage double tail. One fresh reviewer was given the requirements, the architecture and the change, with the netlists of ``third_direct_release`` and ``third_stopped``, and worked their worst corners with its own decks at the compact wiring model. It built the architecture's ``release`` for comparison, and two variants of its own, ``direct`` with 0.6/0.35 release devices and ``direct`` with 0.42/0.35 reset switches. It did not run Monte Carlo, the noise bench, extracted netlists, the trigger level at ss_hot or tt, or the energy at ss_hot and tt. Its figures below come from those decks, which were written outside the repository and not committed. Its findings 2, 6 and 8 added the candidates ``third_direct_mid`` and ``third_direct_mid_latch``, and the first of them is the chosen point (``runs/sizing.md``, section "Third attempt").

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Third 1
     - The trigger level holds. With 1.2/0.35 release devices the latch leaves ground at ``dip`` = 0.894 V at ff_hot and 1.2 V, a fall of 0.31 V, where ``release`` leaves reset before the drains fall at all. At ss_cold and 1.0 V it triggers at 0.765 V, 0.235 V below VDD, with 7 mV between the drains.
     - none
     - None needed.
     - The drain table of ``runs/sizing_third_tables.md`` gives the drains at the end of evaluation, not at the trigger.
   * - Third 2
     - The 1.2/0.35 release devices cost time at ss_cold, where the rows already fail: 4.53 ns at 1 mV and 1.08 V against 3.71 ns with 0.6/0.35, and 7.08 ns against 5.36 ns at 20 mV and 1.0 V.
     - serious
     - The release width is a trade between ss_cold and offset. The study judged 0.84/0.35 (``third_direct_mid``), which decides in 3.91 ns at ss_cold and reads 5.60 mV at ss_hot and 1.0 V over 40 samples, against 4.51 ns and 4.59 mV with 1.2/0.35 and 3.86 ns and 6.84 mV with 0.6/0.35. No width holds both rows, and both stay pending with the chosen point's figures.
     - Decision, yield and offset tables of ``runs/sizing_third_tables.md`` and ``runs/sizing_third_review_tables.md``.
   * - Third 3
     - ``stopped`` stops nothing at ff_hot. Both drains are at 0.10 V by 1.25 ns, before ``senp`` starts to fall at 1.45 ns, so the losing drain rests at 19 to 36 mV. It draws 233 fJ against 213 fJ and decides in 1.91 ns against 1.59 ns at ff_hot, and in 5.23 ns against 4.53 ns at ss_cold and 1.08 V. Neither topology leaves a path on after the decision, and 2.4 uA of leakage stays at ff_hot, about 10 fJ a cycle.
     - serious
     - ``stopped`` and ``stopped_latch`` are dropped.
     - Rows ``third_stopped`` and ``third_stopped_latch`` and the drain table of ``runs/sizing_third_tables.md``.
   * - Third 4
     - Every node resets. With the sign alternating after a full 5 ns reset, each cycle after the first decides in the same time for either sign (9.32 ns at ss_cold and 1.0 V over a 20 ns evaluation, 1.59 ns at ff_hot and 1.2 V), with the latch nodes and outputs at 0 and ``senp``, ``senn`` at VDD before each edge. The first cycle from the operating point is 0.35 ns slower, because ``tail`` and ``tail2`` do not return to their DC levels within 5 ns.
     - none
     - None needed. The decision bench already times the second evaluation, after one of the opposite sign.
     - ``benches/decision.sp``, ``test_reset_level_against_two_clocked_cycles`` in ``tests/test_sizing.py`` and the reset table of ``runs/sizing_third_tables.md``.
   * - Third 5
     - Through 1 kOhm on each input at ff_hot and 1.2 V, ``direct`` kicks 1.12 mV onto ``inp`` - ``inn`` 0.64 ns after the falling edge, against 0.17 mV for ``release``, and 0.43 against 0.37 mV during the decision. Every disturbance is under 0.1 mV within 1.9 ns of the falling edge. ``stopped`` kicks 18.5 mV.
     - minor
     - None for this block, whose benches drive the inputs from ideal sources. A high-impedance driver must be judged again with the block that drives it.
     - None.
   * - Third 6
     - The expected sigma at ss_hot and 1.0 V, from single-device shifts and the kit's coefficients, is 5.3 mV for ``third_direct_release`` (pair 3.48, latch pMOS 3.51, release devices 1.92 mV), over the limit, although the change halves the latch's sensitivity against ``release``. The crossed sense devices add nothing.
     - serious
     - ``third_direct_mid_latch`` doubles the latch pMOS area, which raised its sensitivity as well and read 5.89 mV against 5.60 mV for ``third_direct_mid``. The offset rows stay pending with the chosen point's figures, "third of three attempts".
     - Offset tables and budgets of ``runs/sizing_third_review_tables.md``.
   * - Third 7
     - By reasoning, the later trigger and the crossed sense stage lower the input-referred noise.
     - none
     - None needed. The chosen point reads 0.411 mV at tt and 1.2 V and 0.469, 0.619 and 0.509 mV at tt, ss_hot and ff_hot and 1.0 V, with no figure at ss_cold and 1.0 V, where the latch nMOS at its balance level conducts too little for the bench's 10 mV bound (0.97 uS, a 22 mV source).
     - Noise tables of ``runs/sizing_third_chosen_tables.md``.
   * - Third 8
     - The reset switches on ``clk`` kick the drains above VDD by 52 mV at ss_cold and 1.08 V and by 139 mV at ff_hot and 1.2 V in steady cycles, a little more than ``release`` (48 and 115 mV), though the drains return to VDD sooner. With 0.42/0.35 switches the kick falls to 35 and 103 mV and ss_cold speeds up from 4.53 to 4.38 ns, and the drains still reach VDD within 7 mV by the next edge.
     - minor
     - The chosen point takes 0.42/0.35 reset switches.
     - The reset table of ``runs/sizing_third_review_tables.md``, which reads 0.000 V at every corner.

Review of the third attempt's layout
------------------------------------

The layout of the third attempt's point adds facing rows to the array compiler (``doc/array.rst``), draws the input pair with them and replaces the core's row cell by a core drawn device by device. One fresh reviewer was given the requirements, the architecture and the diff of the compiler, the primitives, the input pair, the comparator and the centroid check, at the stage where the core was still a row cell. It ran the compiler with facing rows on 22 patterns, sizes and devices outside the project's cases and held each to DRC, LVS and extraction with scratch sign-off configurations, compared the extracted junctions with the schematic's, estimated the split contacts' resistance from the kit's sheet and contact resistance, and read the comparator's extracted wiring. It did not run the benches, a whole sign-off, pytest or ``make``. The core drawn device by device came after this review, and a second fresh reviewer read it (next section).

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Layout 1
     - ``DABBAD/DBAABD``, ``ABBA/BAAB``, ``DABAD/DBABD``, ``DDABABDD/DDBABADD``, ``DABBBAD/DBAAABD`` and ``DABCCBAD/DCBAABCD`` in facing rows short two drains in LVS, because both drains' met3 joins took the same strap place.
     - serious
     - The joins are chosen in turn, each on the drain's own strap farthest from the axis that keeps m3.2 from every join already placed and from the axis, and a pattern with no such place is refused.
     - ``test_met3_joins_keep_m3_2_where_they_overlap`` in ``tests/test_facing.py`` and the size cases ``array_facing`` and ``array_facing_three``.
   * - Layout 2
     - The same patterns, ``DABCABCD/DCBACBAD`` and separate sources broke m3.2 between the 330 nm joins of neighbouring side places, which sat on the 540 nm track pitch.
     - serious
     - Facing rows space their side places a join and m3.2 apart (630 nm).
     - ``test_side_places_are_a_join_apart`` and the same size cases.
   * - Layout 3
     - ``DAAAAD/DBBBBD`` crashed with ``KeyError`` instead of drawing.
     - serious
     - Each row's drains take channel lines only for the drains that the row holds, and a drain on one line takes no join.
     - ``test_rows_with_one_drain_each_take_one_line_and_no_join`` and the size case ``array_facing_stacked``.
   * - Layout 4
     - The extracted junctions equal the schematic's. The split contacts add series resistance that the extraction does not see: about 150 ohm a 2 um nMOS region against 31 ohm fully contacted, and about 640 against 195 ohm a 1 um pMOS region, from 120 and 197 ohm a square and 185 and 585 ohm a contact (an estimate from those figures, not simulated).
     - minor
     - Written down in ``doc/array.rst``. An RC extraction of the pair was not run.
     - None.
   * - Layout 5
     - The comparator's extraction was over the compact wiring model on every net, and ``latn`` carried 1.4 fF more than ``latp`` inside the row-cell core.
     - serious
     - The core is drawn device by device (``doc/comparator.rst``, section Cells), which took the latch nodes from 9.1 and 10.5 fF to 4.88 fF each, within 0.01 fF of each other, the sense nodes from 4.8 to 1.75 fF and the outputs from 3.4 to 0.71 fF (``signoff run --only drc,lvs,pex`` on a scratch configuration of the block, before and after). After the fixes of the next section the sign-off run of ``runs/comparator_layout.md`` reads 5.10 and 5.14 fF, 1.93 and 0.77 fF. The remaining misses stand in ``signoff/pending`` as ``wiring:*``.
     - ``make check-wiring``, ``make check-symmetry`` and the wiring table of ``runs/comparator_layout.md``.
   * - Layout 6
     - ``inp`` couples 1.76 fF and ``inn`` 1.59 fF to ``tail`` in the facing rows, because the two gates' tracks run beside the tail's over different lengths.
     - minor
     - None yet. The inputs are driven from ideal sources in every bench, and ``inp`` and ``inn`` carry totals within 0.01 fF.
     - ``make check-symmetry`` holds the totals.

Review of the core drawn device by device
-----------------------------------------

A second fresh reviewer was given the requirements, the architecture, ``phetile/cells/comparator_core.py``, the block's layout functions and the sections Cells and Layout of this manual. It built the core at 43 sizes and the block at 27, held each to DRC, LVS and extraction with scratch sign-off configurations, applied the tail-switch patch to a copy, and read the extracted couplings. Its share of each net by structure is an estimate from areas and Magic's coefficients, not an extraction. It did not run pytest, the benches, Monte Carlo or a whole sign-off.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Core 1
     - ``tail="0.42/0.35"``, the tail-switch fault's own size, and ``tail="0.84/0.35"`` failed DRC and left ``tail`` open in LVS, because ``T1``'s drain via sat at a fixed height off a narrow diffusion. The fault would have failed its bench on an open tail.
     - serious
     - The via sits at the middle of ``T1``'s diffusion.
     - ``test_the_core_keeps_its_diffusions_apart_at_other_sizes`` at ``tail="0.42/0.35"``, and the faulted figures in the pending row of ``tail_switch``.
   * - Core 2
     - ``latch_p="1.5/0.5"`` and ``latch_tail="2/0.5"`` broke difftap.3 at the axis, and ``output_n="0.42/0.5"`` between two columns, because the axis gap and the 1.4 um column pitch ignored the pMOS unit's shift.
     - serious
     - Each column is placed from the extents of both its units, 0.34 um from its neighbour and from the wider tail.
     - The same test at those sizes.
   * - Core 3
     - ``latch_n="0.42/0.6"`` was refused by the fixed pitch although it can be drawn.
     - minor
     - The pitch is no longer fixed, so it is drawn.
     - The same test.
   * - Core 4
     - ``latch_p="1.005/0.35"`` raised ``ValueError`` (a via off the grid) instead of drawing.
     - minor
     - The via's height is snapped to the grid.
     - The same test.
   * - Core 5
     - ``clkb`` couples 0.108 fF to ``latn`` and 0.049 fF to ``latp``, and ``clk`` 0.436 against 0.414 fF after the fix below, because ``latn`` rises to the pMOS heads beside ``T2``'s gate contact. An estimate from these couplings gives a few mV of differential kick on the latch nodes at the clock edge, while the release devices still hold them. It was not simulated.
     - minor
     - The ``clk`` met1 now runs halfway between the two crossings, which it ran under ``latp``'s before. The ``clkb`` difference stays.
     - None. The symmetry check holds the totals, not the couplings to each clock.
   * - Core 6
     - The block carried ``latp`` at 4.88 fF against the compact model's 2 fF (5.10 fF after the fixes above, whose met2 drops are 0.2 um longer), 1.77 fF of it to ``vss``, by its estimate mainly the poly strips that join the heads and the node's met2 in the nMOS row, and 0.99 fF to ``latn``, where the two met3 crossings run side by side for 3.5 um.
     - serious
     - None in this change. The misses stand in ``signoff/pending`` as ``wiring:*``.
     - ``make check-wiring``.

Review of the redrawn core and facing rows
------------------------------------------

To cut the extracted wiring, the core was redrawn with its rows 1.66 um apart, the latch crossings on via stacks over the gate contacts, ``T2`` head up and met1 at one contact row on straps that meet a single via (``PADS``). The facing rows nest their drain lines, link a drain's two side-by-side lines in met1 and join the source in met2 beside the channel, and the block's drains climb from their upper-row columns. A third fresh reviewer was given the diff from 4477cc1. It drew 28 facing arrays outside the project's cases (patterns of one to three groups in one or two rows, with and without dummies, 1 to 6 um fingers, L of 0.35 to 1 um, nMOS and pMOS) and 16 sizes of the block, and held each to DRC, LVS and extraction with scratch sign-off configurations. It also ran the centroid check on the arrays and drew 11 mutants of the compiler, the core and the block, each judged by four test files and by DRC and LVS. It did not run ``make check``, a whole sign-off, the benches, the symmetry or wiring checks, or extraction in the mutant runs.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Redraw 1
     - A pair of 2/0.35, 2.4/0.35 or 2/0.5 um units of two fingers failed m2.2 in the block, because each drain's exit via stack sat 55 nm above the drain's own upper channel line. At 4477cc1 the 2/0.35 um pair was clean.
     - serious
     - The gap is filled with met2 where it is under m2.2, since both shapes are the drain's own.
     - ``test_a_narrow_pair_keeps_its_exits_clear_of_the_channel_in_met2``, and DRC and LVS of the three sizes after the fix.
   * - Redraw 2
     - The core refused release devices and sense nMOS of any width but 0.84 um, and a latch tail under 1.5 um, because a single-row pad missed the fixed height of its join. At 4477cc1 all of these widths were drawn.
     - serious
     - A pad that would miss its join is drawn as a full strap. Release devices and sense nMOS narrower than 0.81 um are still refused, because their contacts do not reach the latch node's join under the drains' vias, and ``doc/comparator.rst`` says so.
     - ``test_a_pad_that_would_miss_its_join_is_drawn_as_a_full_strap``, the core size cases of ``tests/test_rows.py`` and ``test_a_release_or_sense_device_too_narrow_for_the_latch_join_is_refused``. DRC and LVS of 16 widths after the fix.
   * - Redraw 3
     - In ``DDABBAD/DABBADD`` at 5/0.35 um the gate ``gb`` was joined in met3 on the axis across the drain channel, 0.45 fF from ``da``. The same join was made at 4477cc1.
     - serious
     - Gates are never joined on the axis. ``da`` to ``gb`` is now 0.13 fF.
     - ``test_a_gate_with_a_column_on_the_axis_is_still_joined_at_its_side_place``.
   * - Redraw 4
     - A single facing row carries unequal drain wiring, 0.86 against 0.69 fF in ``DABBAD`` at 2/0.35 um, because each drain's line spans only its own columns.
     - minor
     - None. ``doc/array.rst`` states it.
     - None.
   * - Redraw 5
     - No test saw the rule that a drain's own two lines skip the drain spacing. Without it the input pair grew 0.5 um and stayed clean.
     - minor
     - A test holds the rule.
     - ``test_drain_spacing_parts_other_nets_but_not_a_drains_own_two_lines``.
   * - Redraw 6
     - Of the 11 mutants, six passed the four test files, DRC and LVS, each still drawing a clean layout that matches its netlist: the drain spacing applied between a drain's own lines (Redraw 5), the source join without its m3.2 clearance, the met1 link without its reach, the island gap ignored, the pair 0.25 um nearer the core and the jog without its m3.2 clearance. A gate tap offset of 40 nm and a latch crossed the wrong way passed the tests and were caught by DRC and by LVS.
     - minor
     - Apart from Redraw 5, no surviving mutant was turned into a test, because each drew a layout that is legal and correct.
     - Sign-off's DRC and LVS.
