Double-tail comparator
======================

The comparator is so far a schematic. ``phetile.cells.double_tail_comparator.schematic`` returns a ``Cell`` with its devices and ports but no shapes, and ``python3 -m phetile.cells.double_tail_comparator OUTDIR`` writes its netlist, which ``make`` builds as ``build/double_tail_comparator/double_tail_comparator.spice`` and commits as ``netlists/double_tail_comparator.spice``. Signoff simulates it with the ``decision`` and ``energy`` benches until the layout is drawn.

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

The netlist follows the plan's topology (``release``). The clock buffer makes ``clkb`` (low while evaluating) and ``clkd`` (a copy of ``clk``). ``clkd`` drives the first-stage tail switch ``T1`` and the pMOS reset switches ``RP`` and ``RN``, which hold ``dip`` and ``din`` at VDD during reset. The input pair is the compiler's ``DABABD/DBABAD`` array with its dummies, so its junctions are those of the drawn ``input_pair`` cell. ``clkb`` turns on the second-stage pMOS tail ``T2``, which feeds the cross-coupled latch (``LPP``, ``LPN``, ``LNP``, ``LNN``) on ``latp`` and ``latn``. The release devices ``QP`` and ``QN``, gated by ``dip`` and ``din``, hold the latch nodes low until their gate falls, and the side whose drain falls first is released first. Each latch node drives two inverters in series (``SP`` then ``OP``, ``SN`` then ``ON``), and the first of them has a weak nMOS so that it trips above the latch's balance point.

Every device is one kit instance with ``nf`` fingers and no ``m=``. Its ``ad``, ``as``, ``pd`` and ``ps`` come from ``phetile.primitives.mos.junctions``, the function that ``draw_unit`` uses, for an unshared unit. A pMOS device takes the same regions, because the pMOS unit is the same diffusion drawn in an n-well.

Sizes
-----

``Sizes`` holds one unit a device role, and a mirrored pair takes the same unit on both sides. A unit is written W/L in um, with the finger count after ``x`` (``2/0.35x2``), and ``Sizes.changed`` takes that text. The defaults are the sizing study's chosen point (``runs/sizing.md``).

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Role
     - Devices
     - Default (W/L um, fingers)
   * - ``pair``
     - ``A1`` to ``A4``, ``B1`` to ``B4``, dummies ``D1`` to ``D4``
     - SIZE_pair
   * - ``tail``
     - ``T1``
     - SIZE_tail
   * - ``reset``
     - ``RP``, ``RN``
     - SIZE_reset
   * - ``latch_tail``
     - ``T2``
     - SIZE_latch_tail
   * - ``latch_p``
     - ``LPP``, ``LPN``
     - SIZE_latch_p
   * - ``latch_n``
     - ``LNP``, ``LNN``
     - SIZE_latch_n
   * - ``release``
     - ``QP``, ``QN``
     - SIZE_release
   * - ``clock_n``, ``clock_p``
     - ``CK1N``, ``CK1P``
     - SIZE_clock
   * - ``driver_n``, ``driver_p``
     - ``CK2N``, ``CK2P``
     - SIZE_driver
   * - ``sense_n``, ``sense_p``
     - ``SPN``, ``SPP``, ``SNN``, ``SNP``
     - SIZE_sense
   * - ``output_n``, ``output_p``
     - ``OPN``, ``OPP``, ``ONN``, ``ONP``
     - SIZE_output

Study topologies
----------------

``schematic(sizes, topology)`` also draws three variants that the sizing study judged. None of them is the comparator's design, and each is described here so that the study's tables can be read.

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
