Double-tail comparator
======================

``phetile.cells.double_tail_comparator.schematic`` writes the comparator at the default of ``Sizes``, and ``layout`` draws it. ``python3 -m phetile.cells.double_tail_comparator OUTDIR`` writes the layout's GDS, netlist and position record, ``make`` builds them under ``build/double_tail_comparator`` and ``make netlists`` commits the netlist as ``netlists/double_tail_comparator.spice``. The drawn netlist carries the schematic's devices, device for device (``tests/test_comparator_layout.py``). Signoff holds the layout to DRC, LVS and extraction and runs every bench on its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - evaluation while high, reset while low; drives one inverter
   * - ``inp``, ``inn``
     - input
     - differential input of any size within the supply, from 1 mV to full scale (one input at VDD and the other at 0 V), common mode VDD/2, settled at least 3 ns before ``clk`` rises
   * - ``outp``, ``outn``
     - output
     - both low in reset; ``outp`` rises when ``inp`` was above ``inn``
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal, 1.0 V minimum

Circuit
-------

The schematic (topology ``direct``) keeps the double tail of Phetile architecture, section "Double-tail comparator", and changes its clocking and its sense stage. ``clk`` drives the first-stage tail switch ``T1`` and the pMOS reset switches ``RP`` and ``RN`` directly, and one inverter ``CK1`` makes ``clkb`` (low while evaluating) for the second-stage pMOS tail ``T2``. The input pair is the compiler's ``DABABD/DBABAD`` array with its dummies, and its junctions are those that the compiler draws for the pair's unit. ``T2`` feeds the cross-coupled latch (``LPP``, ``LPN``, ``LNP``, ``LNN``) on ``latp`` and ``latn``. The release devices ``QP`` and ``QN``, gated by ``dip`` and ``din``, hold the latch nodes low until their gate falls, and the side whose drain falls first is released first. Each latch node drives a sense inverter and an output inverter in series (``SP`` then ``OP``, ``SN`` then ``ON``). The sense nMOS sources sit on the opposite latch node (``SPN`` on ``latn``, ``SNN`` on ``latp``), so a sense output falls only once its latch node stands a threshold above the other, and equal latch nodes leave both outputs low.

The reset phase must undo a full-scale comparison before the next rising edge. While ``clk`` is low and a large input still holds one side of the pair on, that side's reset switch charges ``tail`` and the pair's channel through it before its own drain can rise, and its drain must then pass the release device's threshold so that the latch node and, through the sense and output inverters, the output fall. ``RP`` and ``RN`` (0.6/0.35) and the sense pMOS (0.42/0.35) are sized for this at ss and 1.0 V, with the input switched 3 ns before the edge, and the latch nMOS (0.55/0.35) wins back the decision time that the wider reset switches cost.

The first layout drew the architecture's own topology (``release``) at ``DRAWN``, the second attempt's point. There a clock buffer of two inverters made ``clkb`` and ``clkd``, a copy of ``clk``, which drove ``T1``, ``RP`` and ``RN``, and the sense inverters' nMOS sources sat on ``vss``.

Every device is one kit instance with ``nf`` fingers and no ``m=``. Its ``ad``, ``as``, ``pd`` and ``ps`` come from ``phetile.primitives.mos.junctions``, the function that ``draw_unit`` uses, for an unshared unit. A pMOS device takes the same regions, because the pMOS unit is the same diffusion drawn in an n-well.

Cells
-----

The comparator's layout places the ``input_pair`` array bare, the core and the clock inverter, and every device is drawn once. The clock inverter is a row cell (``phetile.rows``, described with the compiler). The core is drawn device by device in ``phetile.cells.comparator_core``, with its own placement and wiring, because the row cell's channels carried each latch node on four tracks and a met3 join the height of the cell. Each of the two is a module under ``phetile/cells/`` with a ``build(sizes)`` function and the command ``python3 -m phetile.cells.NAME OUTDIR``, and the block places what that function builds. ``make`` draws each under ``build/NAME``, ``make netlists`` copies its netlist to ``netlists/``, and ``signoff/double_tail_comparator.toml`` lists each with its layout, schematic and ports, so that every run holds it to DRC, LVS and extraction. A cell carries the schematic's devices by name, with the same sizes, junctions and terminals and one instance a unit, and ``tests/test_rows.py`` holds this.

.. list-table::
   :header-rows: 1
   :widths: 18 40 24 18

   * - Cell
     - Devices
     - Ports
     - Symmetry
   * - ``comparator_core``
     - ``T1`` and ``T2`` on the axis, ``LPP``, ``LPN``, ``LNP``, ``LNN``, ``QP``, ``QN``, ``RP``, ``RN``, ``SPN``, ``SPP``, ``SNN``, ``SNP``, ``OPN``, ``OPP``, ``ONN``, ``ONP``
     - ``clk clkb dip din tail outp outn vdd vss``
     - device layers mirror images about the axis
   * - ``comparator_clock``
     - ``CK1N``, ``CK1P`` on the axis
     - ``clk clkb vdd vss``
     - device layers mirror images

The core has one nMOS row with its gate heads up and one pMOS row with its heads down, and four columns a side from the axis outward: the latch inverter (``LNP`` under ``LPP``), the release device under the reset switch (``QP`` under ``RP``), the sense inverter (``SNN`` under ``SNP``) and the output inverter (``ONN`` under ``ONP``). The ``latp`` side holds the sense and output stage of ``senn`` and ``outn``, whose sense nMOS has its source on ``latp``, so every terminal of a latch node but the gates it drives lies on its own side. Where a column's two gates are one net, a poly strip joins the heads. The gap between the rows sets the length of every poly strip and of every wire that crosses it, so it holds only the two rows of gate contacts and one met1 track between them, for 1.66 um in all. A latch node joins its drains and the sense source in met2 0.655 um below the top of the nMOS diffusions, rises in met2 to its pMOS drain, and crosses the axis in met3 to the other side's two gates. ``latp`` crosses over the nMOS gate contacts and ``latn`` over the pMOS ones, each on via stacks at the contacts, so neither needs a met2 drop and the two crossings lie 0.83 um apart. The met3 that enters the gap stops one met3 pitch short of the crossings, at 0.215 um inside the rows, where ``dip`` and ``din`` rise from the pair and the clock climbs start. A source or drain strap that meets one via or rail is drawn in met1 only at the contact row nearest it, and its li joins the other contacts, so that neighbouring straps run side by side for less length. Each column keeps 0.34 um from its neighbours and from the tails in both rows, and a pMOS of another length than its nMOS is shifted so that their gate centres line up. ``T1`` and ``T2`` sit on the axis, one contact column each side of it. ``T2`` alone turns its head up to the n-tap strip, so ``clkb`` comes down onto it in met3 from the clock inverter without entering the gap. The reset switch and the release device have their drains on the outer side, away from the latch node's met2, and the pair's join still enters the core at the inner contact and jogs out in met3 along the p-tap strip. ``tail2`` joins the latch pMOS sources and ``T2``'s drain at the far end of the latch pMOS from their drains' vias. The met1 track, halfway between the crossings, carries ``clk`` to ``T1``'s gate and both reset switches and ``senn`` from its drains to the output inverter's gate. ``clk`` climbs to the clock inverter in met3 over the reset switches' sources.

The rule of *Cases from a second review of the plan*, case 2, asks the output buffers to trip above the latch's balance point. The sense inverter of ``DRAWN``, which the trip study takes (0.42/0.35 nMOS, 0.42/0.5 pMOS), misses it by 71 to 111 mV at every corner, with the balance point taken as the latch's operating point with the tail on, the release devices off and the two nodes tied. The losing latch node turns back before it reaches the balance point, so for 1 mV of either sign the losing output of the schematic stays below VDD/2 at every corner, 10.3 mV at most (ff_hot, 1.2 V). There the losing latch node passes the trip point by 10 mV. Near the trip point, where the latch stays balanced for longer, both outputs can rise, and the offset search fails such samples. None of the 4000 offset samples of ``make montecarlo`` on the extraction of the drawn layout failed (``runs/montecarlo.md``). A plain inverter clears the balance point at ss_cold and 1.0 V only with about three times the gate area on each latch node, and then by 1 to 4 mV. ``make trip`` writes these figures to ``runs/trip_point.md`` with ``python3 -m phetile.studies.trip``, and the miss stays pending for the third sizing attempt.

Layout
------

The block is the core, the clock inverter and the input pair in one p-tap guard ring on ``vss``, mirror-symmetric about one vertical axis in its devices.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part, top to bottom
     - Contents
   * - clock inverter
     - ``comparator_clock``, flipped so that its n-tap strip lies on the core's and the two share their n-well
   * - core
     - ``comparator_core``, drawn device by device (section Cells)
   * - input pair
     - the compiler's ``DABABD/DBABAD`` of 4/0.35 um units with two fingers in facing rows (``doc/array.rst``), drawn bare, its axis on the core's

The input pair's facing rows turn their drains into one channel between the rows, with the sources and gates outward and split contacts, so no drain wire runs beside a source or gate wire. Bottom up, the channel holds ``dip``'s lower-row line, ``din``'s two lines side by side and ``dip``'s upper-row line. ``din``'s lines are linked in met1 and ``dip``'s are joined in met3 on the axis. Each drain climbs in met3 from the head of its outer upper-row drain column, so that both start at the same height and neither runs over the channel, and jogs across just below the core to the core's entry over the reset switch's drain. The jogs lie m3.2 below the core's lower edge, and the pair's top sits 0.4 um plus psd.5a below that edge. The tail's two tracks are joined in met2 in the gap between the left dummy and the first unit, clear of the channel, and the tail climbs in met3 from its upper track straight to ``T1``'s drain. The guard ring is tied in met1 to the pair's outer body straps and to both p-tap strips, whose ends are filled with tap up to the ring so that their implants merge with it. Every port is labelled on metal in the top cell: ``clk`` on the clock inverter's track, ``outp``, ``outn`` and ``vdd`` in the core, ``inp`` and ``inn`` on the pair's tracks and ``vss`` on the ring.

``layout`` refuses, with ``TechError``, a tail that cannot be centred on the grid and a pair diffusion more than 14.5 um inside the ring, and the core refuses a device of more than one finger, one wider than its rows' 2 um, a schematic that lacks one of its devices, and release devices or sense nMOS narrower than 0.81 um, whose contacts do not reach the latch node's join under the drains' vias. A terminal that the core draws with met1 at one contact row only (``PADS``) is drawn with its whole strap where that row would miss the height at which it is joined, so wider release and sense devices and a latch tail narrower than the latch pMOS are drawn too. On fingers of about 1 um the drain's exit from the pair lies within m2.2 of its own upper channel line, and the gap is filled with met2. The core's and clock inverter's own strips tie their devices within that reach, and signoff's DRC holds LU.2 and LU.3 on the whole block. The area, a picture, every row on the schematic and on the extracted netlist and the wiring against its budget are in ``runs/comparator_layout.md``, written by ``make layout-report`` with ``python3 -m phetile.studies.comparator_layout`` after ``make signoff``.

Sizes
-----

``Sizes`` holds one unit a device role, and a mirrored pair takes the same unit on both sides. A unit is written W/L in um, with the finger count after ``x`` (``2/0.35x2``), and ``Sizes.changed`` takes that text. The defaults are ``third_direct_reset`` in the sizing study, the third attempt's point ``third_direct_mid`` (``runs/sizing.md``, section "Third attempt") with wider reset switches and latch nMOS and a shorter sense pMOS. ``DRAWN`` is the point that the first layout drew, ``drawn`` in the sizing study: the second attempt's choice ``second_reset_min`` with the reset switches and ``CK2N``, the device that pulls ``clkd`` low at the start of reset, widened from 0.42 to 0.84 um.

.. list-table::
   :header-rows: 1
   :widths: 20 25 30 25

   * - Role
     - Devices
     - Default (W/L um, fingers)
     - ``DRAWN``
   * - ``pair``
     - ``A1`` to ``A4``, ``B1`` to ``B4``, dummies ``D1`` to ``D4``
     - 4/0.35 x2
     - 4/0.35 x2
   * - ``tail``
     - ``T1``
     - 2/0.35
     - 2/0.35
   * - ``reset``
     - ``RP``, ``RN``
     - 0.6/0.35
     - 0.84/0.35
   * - ``latch_tail``
     - ``T2``
     - 2/0.35
     - 1.5/0.35
   * - ``latch_p``
     - ``LPP``, ``LPN``
     - 1.5/0.35
     - 1.5/0.35
   * - ``latch_n``
     - ``LNP``, ``LNN``
     - 0.55/0.35
     - 0.42/0.35
   * - ``release``
     - ``QP``, ``QN``
     - 0.84/0.35
     - 0.6/0.35
   * - ``clock_n``, ``clock_p``
     - ``CK1N``, ``CK1P``
     - 0.42/0.35 and 0.42/0.5
     - 0.42/0.35 and 0.84/0.5
   * - ``driver_n``, ``driver_p``
     - ``CK2N``, ``CK2P``
     - 0.84/0.35 and 1.5/0.35 (not in the schematic)
     - 0.84/0.35 and 1.5/0.35
   * - ``sense_n``, ``sense_p``
     - ``SPN``, ``SPP``, ``SNN``, ``SNP``
     - 0.84/0.35 and 0.42/0.35
     - 0.42/0.35 and 0.42/0.5
   * - ``output_n``, ``output_p``
     - ``OPN``, ``OPP``, ``ONN``, ``ONP``
     - 0.42/0.35 and 0.84/0.5
     - 0.42/0.35 and 0.84/0.5
   * - ``bias_stack``
     - ``YR1`` to ``YR4``
     - 0.42/8
     - 0.42/8
   * - ``bias_p``, ``bias_n``
     - ``YP``, ``YM`` and ``YN``
     - 0.42/2 and 0.42/1
     - 0.42/2 and 0.42/1
   * - ``bias_cap``
     - ``YCP``, ``YCN``
     - 2/2
     - 2/2
   * - ``limit_n``, ``limit_p``
     - ``T1L``, ``T2L``
     - 8/0.35 x4 each
     - 8/0.35 x4 each
   * - ``precharge``, ``keeper``
     - ``SPC``, ``SNC`` and ``KP``, ``KN``
     - 0.42/0.35 and 0.42/0.5
     - 0.42/0.35 and 0.42/0.5
   * - ``side_switch``, ``control``
     - ``WP``, ``WN`` and ``CP``, ``CN``
     - 2/0.35 and 0.84/0.35
     - 2/0.35 and 0.84/0.35

Study topologies
----------------

``phetile.studies.topologies.schematic(sizes, topology)`` draws the variants that the sizing study judged, beside ``direct``, which it takes from the cell module's own ``schematic(sizes)``, and ``release``, the first layout's topology. Each variant is described here against ``release`` so that the study's tables can be read.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Topology
     - Difference from ``release``
   * - ``release_late``
     - ``T2`` is driven by a third inverter from ``clkd``, so the second stage starts two gate delays later, while ``dip`` and ``din`` are already falling.
   * - ``pmos_release``
     - No ``T2``. Each latch pMOS is fed through a pMOS trigger (``IP``, ``IN``) gated by ``dip`` or ``din``, so the second stage draws no current until they fall, and the release devices stay.
   * - ``pmos_first``
     - The complement: a pMOS pair with a pMOS tail and nMOS resets to ``vss``, so ``dip`` and ``din`` rise while evaluating. nMOS triggers gated by them pull one latch node low, pMOS release devices hold both high in reset, and one inverter a side, tripping low, drives the outputs. Three inverters make the clock phase. A positive input raises ``din`` first and pulls ``latp`` low, so ``outp`` rises.
   * - ``limited``
     - A bias branch inside the block sets ``vbp`` and ``vbn``, and a limiter in series with each tail switch holds the tail current below a mirror of the branch's current. ``T1L`` (nMOS, gate ``vbn``) sits between ``T1`` and ``vss``, and ``T2L`` (pMOS, gate ``vbp``) between ``vdd`` and ``T2``.
   * - ``limited_latch``
     - ``limited`` without ``T1L``, so only the second-stage tail is limited.
   * - ``keeper``
     - The sense inverters are clocked. The pull-up of ``SP`` (``SPP`` in series with ``SPC``, gated by ``clkd``) works only in reset, and pMOS keepers ``KP`` and ``KN``, each gated by the other sense node, hold the losing sense node high while evaluating. The polarity of the outputs is unchanged.
   * - ``crossed``
     - The source of each sense nMOS sits on the opposite latch node (``SPN`` on ``latn``, ``SNN`` on ``latp``), so a sense output falls only once its latch node stands above the other by a threshold. Equal latch nodes leave both sense outputs high and both outputs low, whatever their level.
   * - ``direct``
     - The comparator's own schematic: ``crossed``, with ``T1``, ``RP`` and ``RN`` driven by ``clk`` itself. The one clock inverter ``CK1`` makes ``clkb`` for ``T2``, and ``clkd`` and ``CK2`` are gone.
   * - ``feedback``
     - ``direct`` with the feedback of *Analysis and Design of a Low-Voltage Low-Power Double-Tail Comparator* (IEEE Transactions on VLSI Systems, 2014) in the first stage. The pMOS control devices ``CP`` (on ``dip``, gate ``din``) and ``CN`` (on ``din``, gate ``dip``) pull the slower drain back to VDD, and the nMOS switches ``WP`` and ``WN``, between each side of the pair (``tailp``, ``tailn``) and ``tail``, are gated by the opposite drain, so the side whose drain is pulled back loses its current.
   * - ``stopped``
     - ``direct`` with the switches ``WP`` and ``WN`` of ``feedback`` gated by the sense outputs instead (``WP`` by ``senn``, ``WN`` by ``senp``), and no control devices. Once the latch has decided, the losing side of the pair loses its current and its drain stops falling, while the winning drain still falls to ``vss`` and turns its release device off.

The bias branch of ``limited`` and ``limited_latch`` is a stack of ``BIAS_STACK`` (four) ``bias_stack`` units with their gates on ``vdd``, feeding the pMOS diode ``YP`` on ``vbp``. ``YM`` mirrors its current into the nMOS diode ``YN`` on ``vbn``, and the gate capacitors ``YCP`` and ``YCN`` hold both rails. Since the stack's gates sit on ``vdd``, the branch has no state without current and needs no start-up circuit. Its current at every corner and supply, its start-up from a slow ``vdd`` ramp and a hand calculation at tt are in ``runs/sizing_bias.md``.

Sizing study
------------

``python3 -m phetile.studies.sizing`` judges candidates on the schematic. Each candidate is a topology, a ``Sizes`` and the wiring capacitors that the study adds to ``vss`` (6.35 fF on ``dip`` and ``din``, the extraction of the first attempt's input pair of 1.5/0.6 units, and 2 fF on ``latp`` and ``latn``; the drawn comparator carries more, ``runs/comparator_layout.md``; the third attempt takes the compact model ``COMPACT_WIRING`` and, for its ``_layout`` twins, the first layout's extraction ``LAYOUT_WIRING``). The study writes its own decks and runs each of them in a folder of its own under ``build/sizing``, through the ngspice layer described below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Result
   * - ``search TOPOLOGY --count N --seed S [--corners LIST] [--pairs LIST]``
     - draws N candidates from the lever lists of ``LEVERS`` with a fixed seed, and prints each with its slowest decision time over the corners (ss_cold unless given), its energy at ff_hot and the Pelgrom sigma of its pair alone, sorted by the larger of decision and energy over its limit
   * - ``report [--candidates LIST] [--offset LIST] [--samples N] [--every-corner] [--noise-corners] [--out FILE]``
     - judges the named candidates of ``CANDIDATES`` at every corner (decision, energy by supply branch, 20 mV at 1.0 V, the reset level, and the decision with the first-stage tail at 0.42/0.35 um), then the offset budget and a Monte Carlo of N samples at four corner and supply pairs of those given to ``--offset`` (every candidate unless given), and ranks them by their largest relative miss over the binding rows. ``--every-corner`` runs the Monte Carlo at all eight corner and supply pairs, adds the budget at ss_hot and 1.0 V, the noise bench at tt and 1.2 V, the drains at the end of evaluation and a second ranking against the design targets (``TARGETS``), and ``--noise-corners`` adds the noise bench at every corner and 1.0 V. ``--candidates`` also takes a set: ``first`` (the default), ``second``, ``third``, ``third_review`` and ``third_layout``. ``make sizing`` writes every table of ``runs/`` with it.
   * - ``devices``
     - drain current a um of both devices at VDD/2 on the gate at every corner (off current is in the leakage table below)

Two more commands serve the second attempt, and ``make sizing`` writes their tables too.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Command
     - Result
   * - ``python3 -m phetile.studies.leakage``
     - off current a um at ff_hot and 1.2 V and on current a um at ss_cold and 1.08 V of both devices, W = 1 um, at L of 0.35 to 1 um and with one or two units in series (``runs/sizing_leakage.md``). Off current a um falls with width (a 0.5 um pMOS leaks 155 nA a um at W = 1 um and 93 at W = 2 um), so the table is read at 1 um.
   * - ``python3 -m phetile.studies.bias``
     - the bias branch of the default ``Sizes`` alone, at every corner and at 1.0 V and 1.2 V: its current from ``vdd``, ``vbp``, ``vbn``, and the current 1 us after a 100 ns ``vdd`` ramp, which must lie within 1 % of the operating point; then the square-law hand calculation at tt and 1.2 V (``runs/sizing_bias.md``). It exits 1 when the branch does not start.

The energy bench of the study splits the supply into five branches: ``clock`` (``CK``), ``first`` (pair, dummies, ``T1``, ``T1L``, resets, and the side switches and control devices of ``feedback`` and ``stopped``), ``second`` (``T2``, ``T2L``, latch, release devices), ``output`` (``S``, ``O``, ``K``) and ``bias`` (``Y``), and adds ``pin``, the charge that ``clk`` draws on its rising edge times VDD, as the energy deck counts it.

The studies of the comparator run ngspice through ``phetile.ngspice``. Every failure of the layer raises ``SimulationError``, which the sizing study also knows as ``StudyError``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Result
   * - ``corners(path)``
     - the corners of the locked table ``signoff/double_tail_comparator.limits.toml`` unless another is given, each with its process, temperature and resistor and capacitor corners
   * - ``header(corner, vdd, seed=None)``
     - the deck's title line and the kit's model sections for one corner and supply, with mismatch drawn only when a seed is given
   * - ``coefficients()``
     - the kit's threshold mismatch coefficient of each device, in V um
   * - ``bench_body(name)``
     - a deck of ``benches/`` without its title line, to follow a header and a netlist
   * - ``simulate(deck, folder, needs)``
     - runs the deck in batch mode with one thread in the folder, which keeps ``run.sp`` and ``run.log``, and returns every printed figure by name. The run fails on a line that starts with ``error``, ``pperror`` or ``fatal``, a non-zero exit, a figure of ``needs`` that was not printed, or a run past 600 s.
   * - ``parallel(function, jobs, workers)``
     - maps the function over the jobs in a pool of processes, as many as there are CPUs or jobs (whichever is fewer) unless ``workers`` is given

Decision time and energy come from the decks in ``benches/``. The offset of one sample is found by bisection in one ngspice run, from plus and minus 200 mV in 14 evaluations of up to 20 ns, with the input sources changed by ``alter`` so the mismatch drawn at the start holds throughout. Both bracket ends must decide correctly, and a sample whose search ends undecided with a bracket wider than 1 mV is counted as unresolved and left out of the statistics.

The offset budget shifts the kit's own ``delvto`` of one group by plus and minus 10 mV with ``alter`` and takes the change of offset as the group's sensitivity. Each group then adds its sensitivity times sqrt(2) times the kit's mismatch coefficient over the root of its area a side, and the groups add in quadrature. A gate source is not used, because in ``pfet_01v8_lvt`` a ``delvto`` shift moves the gate voltage at fixed current by only 0.81 of itself (0.97 in ``nfet_01v8_lvt``, at 1 uA and tt, ``test_pmos_threshold_term_is_not_a_gate_shift``). To draw mismatch on some groups only, the others get ``mult=1e12``, since the kit divides its mismatch term by the root of ``mult`` and uses ``mult`` nowhere else.

``python3 -m phetile.studies.extraction_budget`` (``make extraction-budget``) runs the same budget on the extracted netlist of the last sign-off, at every corner and both supplies. Magic writes one device a finger and names it by number, so each extracted device is given to the schematic group of the same kind, gate and channel nets, with source and drain taken either way round. A device on supplies alone is a dummy. The study fails on a device that matches no group or two, on a group without a device and on a group whose fingers do not add up to the schematic's gate area. Its result holds the hash of the netlist it ran on, and ``runs/comparator_layout.md`` refuses a result of another extraction. ``test_sensitivity_on_a_netlist_matches_the_study_on_its_schematic`` runs the pair's shift through this path on the schematic written a finger a line, with source and drain swapped, and holds it to the study's own figure within 2 %. On the drawn layout the budget expects 4.70, 4.58, 5.93 and 5.11 mV at tt, ss_cold, ss_hot and ff_hot and 1.0 V, and 500 samples of ``make montecarlo`` on the same extraction read 4.89, 4.78, 6.13 and 5.26 mV (``runs/comparator_layout.md``, ``runs/montecarlo.md``).
