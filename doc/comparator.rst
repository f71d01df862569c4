Double-tail comparator
======================

``phetile.cells.double_tail_comparator.schematic`` writes the comparator at the third sizing attempt's point, the default of ``Sizes``, and ``layout`` draws the whole comparator at the second attempt's point, ``DRAWN``, whose layout was drawn before the third attempt. ``python3 -m phetile.cells.double_tail_comparator OUTDIR`` writes the layout's GDS, netlist and position record and the third attempt's schematic as ``double_tail_comparator_schematic.spice``. ``make`` builds both under ``build/double_tail_comparator`` and ``make netlists`` commits them as ``netlists/double_tail_comparator.spice`` and ``netlists/double_tail_comparator_schematic.spice``. The drawn netlist is the one that the sizing study simulates as ``drawn``, device for device (``tests/test_comparator_layout.py``). Signoff holds the drawn layout to DRC, LVS and extraction and runs every bench on its extracted netlist, and the third attempt's point is judged on its schematic by the sizing study until its layout is drawn.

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
     - differential input, common mode VDD/2
   * - ``outp``, ``outn``
     - output
     - both low in reset; ``outp`` rises when ``inp`` was above ``inn``
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V nominal, 1.0 V minimum

Circuit
-------

The schematic (topology ``direct``) keeps the double tail of Phetile architecture, section "Double-tail comparator", and changes its clocking and its sense stage. ``clk`` drives the first-stage tail switch ``T1`` and the pMOS reset switches ``RP`` and ``RN`` directly, and one inverter ``CK1`` makes ``clkb`` (low while evaluating) for the second-stage pMOS tail ``T2``. The input pair is the compiler's ``DABABD/DBABAD`` array with its dummies, and its junctions are those that the compiler draws for the pair's unit. ``T2`` feeds the cross-coupled latch (``LPP``, ``LPN``, ``LNP``, ``LNN``) on ``latp`` and ``latn``. The release devices ``QP`` and ``QN``, gated by ``dip`` and ``din``, hold the latch nodes low until their gate falls, and the side whose drain falls first is released first. Each latch node drives a sense inverter and an output inverter in series (``SP`` then ``OP``, ``SN`` then ``ON``). The sense nMOS sources sit on the opposite latch node (``SPN`` on ``latn``, ``SNN`` on ``latp``), so a sense output falls only once its latch node stands a threshold above the other, and equal latch nodes leave both outputs low.

The layout draws the architecture's own topology (``release``) at ``DRAWN``. There a clock buffer of two inverters makes ``clkb`` and ``clkd``, a copy of ``clk``, which drives ``T1``, ``RP`` and ``RN``, and the sense inverters' nMOS sources sit on ``vss``.

Every device is one kit instance with ``nf`` fingers and no ``m=``. Its ``ad``, ``as``, ``pd`` and ``ps`` come from ``phetile.primitives.mos.junctions``, the function that ``draw_unit`` uses, for an unshared unit. A pMOS device takes the same regions, because the pMOS unit is the same diffusion drawn in an n-well.

Cells
-----

The comparator's layout draws the ``input_pair`` array bare and places every other device in row cells of its own (section Layout). Four further row cells (``phetile.rows``, described with the compiler) hold the same devices by function and are drawn and signed off as stand-alone cells, which the block does not instance. Each row cell is a module under ``phetile/cells/`` with a ``build(sizes)`` function and the command ``python3 -m phetile.cells.NAME OUTDIR``. ``make`` draws each under ``build/NAME``, ``make netlists`` copies its netlist to ``netlists/``, and ``signoff/double_tail_comparator.toml`` lists each with its layout, schematic and ports, so that every run holds it to DRC, LVS and extraction. A cell carries the schematic's devices by name, with the same sizes, junctions and terminals and one instance a unit, and ``tests/test_rows.py`` holds this. The first-stage tail ``T1`` is drawn with the comparator's layout.

.. list-table::
   :header-rows: 1
   :widths: 16 30 26 28

   * - Cell
     - Devices
     - Ports
     - Symmetry
   * - ``latch``
     - ``T2``, ``LPP``, ``LPN``, ``LNP``, ``LNN``, ``QP``, ``QN``
     - ``clkb dip din latp latn vdd vss``
     - mirror images about the axis through ``T2``
   * - ``reset_switch``
     - ``RP``, ``RN``
     - ``clkd dip din vdd``
     - mirror images in every layer
   * - ``clock_buffer``
     - ``CK1N``, ``CK1P``, ``CK2N``, ``CK2P``
     - ``clk clkb clkd vdd vss``
     - none
   * - ``output_buffer``
     - ``SPN``, ``SPP``, ``OPN``, ``OPP`` and ``SNN``, ``SNP``, ``ONN``, ``ONP``
     - ``latp latn outp outn vdd vss``
     - mirror images in every layer

In the latch each device of the ``latp`` half has its mirror image on the ``latn`` half, with mirrored nets, and the met3 joins of ``latp`` and ``latn`` are mirror images. Two things cannot be mirrored. ``T2`` is one finger on the axis, so its source (``vdd``) lies left of the axis and its drain (``tail2``) right of it. ``latp`` and ``latn`` cross the axis in both gate channels, so there they run on different lines of the channel, of equal length. The area and extracted wiring of each cell are in ``runs/row_cells.md``.

The rule of *Cases from a second review of the plan*, case 2, asks the output buffers to trip above the latch's balance point. The default sense inverter (0.42/0.35 nMOS, 0.42/0.5 pMOS) misses it by 71 to 111 mV at every corner, with the balance point taken as the latch's operating point with the tail on, the release devices off and the two nodes tied. The losing latch node turns back before it reaches the balance point, so for 1 mV of either sign the losing output of the schematic stays below VDD/2 at every corner, 10.3 mV at most (ff_hot, 1.2 V). There the losing latch node passes the trip point by 10 mV. Near the trip point, where the latch stays balanced for longer, both outputs can rise, and the offset search fails such samples (``runs/montecarlo.md``, ``runs/comparator_layout.md``). A plain inverter clears the balance point at ss_cold and 1.0 V only with about three times the gate area on each latch node, and then by 1 to 4 mV. ``make trip`` writes these figures to ``runs/trip_point.md`` with ``python3 -m phetile.studies.trip``, and the miss stays pending for the third sizing attempt.

Layout
------

The block is three row cells and the input pair in one p-tap guard ring on ``vss``, all mirror-symmetric about one vertical axis except the clock buffer.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part, top to bottom
     - Contents
   * - clock buffer
     - ``CK1N``, ``CK1P`` left of the axis and ``CK2N``, ``CK2P`` right of it, flipped so that its n-tap strip lies on the core's and the two share their n-well
   * - core
     - ``T1`` and ``T2`` on the axis, and the mirror pairs ``LNP``/``LNN``, ``QP``/``QN``, ``SPN``/``SNN``, ``OPN``/``ONN`` (nMOS row) and ``LPP``/``LPN``, ``RP``/``RN``, ``SPP``/``SNP``, ``OPP``/``ONP`` (pMOS row)
   * - input pair
     - the compiler's ``DABABD/DBABAD`` of 4/0.35 um units with two fingers, drawn bare, its axis on the core's

``clkb`` and ``clkd`` leave the clock buffer downward and enter the core through its top edge, ``clkb`` on one met3 join and ``clkd`` on two joins that are mirror images of each other, so the clocks reach ``T2``, ``T1``, ``RP`` and ``RN`` without running along one latch node only. ``dip``, ``din`` and ``tail`` leave the core through its bottom edge and drop in met3 onto the pair's tracks nearest the core. The two drains drop to the same depth, the lower of their two tracks, so their met3 is of equal length. The guard ring is tied in met1 to the pair's outer body straps and to both p-tap strips, whose ends are filled with tap up to the ring so that their implants merge with it. Every port is labelled on metal in the top cell: ``clk`` on the clock buffer's track, ``outp``, ``outn`` and ``vdd`` in the core, ``inp`` and ``inn`` on the pair's straps and ``vss`` on the ring.

``layout`` refuses, with ``TechError``, a tail that cannot be centred on the grid, a drain exit that lies over no track of the pair, and a pair diffusion more than 14.5 um inside the ring. The core's and clock buffer's own strips tie their devices within that reach, and signoff's DRC holds LU.2 and LU.3 on the whole block. The area, a picture and every row on the schematic and on the extracted netlist are in ``runs/comparator_layout.md``, written by ``make layout-report`` with ``python3 -m phetile.studies.comparator_layout`` after ``make signoff``.

Sizes
-----

``Sizes`` holds one unit a device role, and a mirrored pair takes the same unit on both sides. A unit is written W/L in um, with the finger count after ``x`` (``2/0.35x2``), and ``Sizes.changed`` takes that text. The defaults are the third attempt's point, ``third_direct_mid`` in the sizing study (``runs/sizing.md``, section "Third attempt"). ``DRAWN`` is the point that the layout draws, ``drawn`` in the sizing study: the second attempt's choice ``second_reset_min`` with the reset switches and ``CK2N``, the device that pulls ``clkd`` low at the start of reset, widened from 0.42 to 0.84 um. On the extracted netlist the narrower devices left the last decision's output high after the 5 ns reset at ss_hot, so the next decision failed at 1.08 V and every yield sample failed at 1.0 V (``runs/comparator_layout.md``). The row cells are drawn at ``DRAWN`` too.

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
     - 0.42/0.35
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
     - 0.42/0.35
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
     - 0.84/0.35 and 0.42/0.5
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

``phetile.studies.topologies.schematic(sizes, topology)`` draws the variants that the sizing study judged, beside ``direct``, which it takes from the cell module's own ``schematic(sizes)``, and ``release``, the cell module's drawn topology. Each variant is described here against ``release`` so that the study's tables can be read.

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
