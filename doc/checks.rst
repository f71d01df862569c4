Layout checks
=============

Parasitic extraction cannot see where a device is placed or whether a guard ring is closed, so a broken common centroid or a missing ring passes DRC, LVS and every extracted bench. The project therefore reads the drawn GDS. ``make check-layout`` builds the cells, runs the centroid check on every cell in ``PAIR_CELLS`` and the guard-ring check on every cell in ``RING_CELLS`` of the Makefile (``input_pair`` and ``double_tail_comparator`` in both), and ``make check`` runs ``make check-layout``. ``make check`` then runs the sign-off and, last, the symmetry check on the netlist that the sign-off extracted.

Common centroid
---------------

``python3 -m phetile.checks.centroid CELL FOLDER`` reads ``FOLDER/CELL.gds`` and the position record ``FOLDER/CELL.csv``, and takes the pattern, the gate net of each group and the body net from ``PATTERN``, ``NETS`` and ``BODY`` of ``phetile.cells.CELL``.

The MOS devices are extracted with KLayout's ``LayoutToNetlist``. A gate is poly over diffusion outside the tap, and the nets follow the PDK's connections from diffusion, tap and poly through licon (on poly only where npc covers it), li, mcon, met1 and via to met2, named by the text labels on li, met1 and met2. Every finger on one poly island is one unit, named by the net of its gate. Units whose gates overlap in y form a row, rows are read top first and units left to right. A gate on the body net reads as ``D``, a gate on a group's net as that group's letter.

The check fails, printing a line that starts with ``FAIL``, when:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - message
   * - the GDS or the record is missing or cannot be read, a record line does not parse, or the cell has no MOS device
     - names the file and the fault
   * - a unit's gate is on a net of no group and not on the body
     - ``... which is no group of the pattern``
   * - the pattern read back differs from the cell's
     - ``pattern read back ... is not the cell's ...``
   * - a row does not start and end with a dummy
     - ``row N (...) does not start and end with a dummy``
   * - a group's gate centroid, weighted by gate area, lies more than one grid step (5 nm) from the first group's in x or in y
     - ``centroids differ: ...``
   * - a drawn unit is not in the record, a record device is not drawn, or a record device's group or position (more than 5 nm off in x or y) disagrees with the drawn unit at its row and column
     - ``... not in the record``, ``... is not drawn``, ``record device ...``

A block that draws the pair among other devices, as the comparator does, sets ``PAIR_ONLY`` in its module beside ``PATTERN``, ``NETS`` and ``BODY``. The check then leaves out every unit whose gate is on no group of the pair and not on the body, and every record entry without a group, and says how many units it left out. It prints the pattern it read and each group's centroid, and ends with ``centroid check passed`` or ``centroid check failed``. Its exit status is 1 when the check fails.

Guard ring
----------

``phetile.checks.guard_ring CELL FOLDER`` reads ``FOLDER/CELL.gds`` and merges tap under psdm. It fails, with a line that starts ``FAIL guard ring``, unless that p-tap is one piece with at least one hole, every diffusion and n-well of the cell lies inside its holes, each of its four outer sides carries a contact within one ring width of the edge, and a ``vss`` label lies on metal over it. The comparator's p-tap strips are tied into its ring, so its p-tap is one piece with two holes. The check prints the ring's size, the hole count and the contacts on each side, and ends with ``ring check passed`` or ``guard ring check failed``. Only a failing run prints the words ``guard ring``, which the planted fault looks for. A missing or unreadable GDS fails.

Symmetry
--------

``phetile.checks.symmetry [NETLIST]`` sums the coupling capacitors of an extracted netlist by net (by default the comparator's, as the last ``signoff run`` wrote it) and fails unless each mirrored pair (``dip`` and ``din``, ``latp`` and ``latn``, ``outp`` and ``outn``, ``inp`` and ``inn``) differs by 0.1 fF or less. It prints each pair. A missing netlist, a missing net or a line it cannot read fails.

Wiring budget
-------------

``phetile.checks.wiring_budget [NETLIST]`` sums the same netlist by net and holds each net to the compact wiring model that the third sizing attempt judged the comparator at (``COMPACT_WIRING`` in ``phetile.wiring``): 3 fF on ``dip`` and ``din``, 2 fF on ``latp`` and ``latn``, 1.5 fF on ``senp``, ``senn``, ``outp`` and ``outn``, 5 fF on ``tail`` and 2 fF on ``clkb``. It also holds the coupling from ``dip`` and from ``din`` to ``tail`` to 0.5 fF each. A net of the model that the comparator's schematic lacks (``clkd``) is not held. ``make check-wiring`` runs it after the sign-off, and ``runs/comparator_layout.md`` prints each figure beside its budget.

Listed misses
-------------

Both checks of the extracted netlist key each failure (``symmetry:latp-latn``, ``wiring:dip``, ``wiring:dip-tail``) and read ``signoff/pending`` as signoff reads it. A failure whose key stands there is printed as a listed miss and does not fail the check, and a row of the check's own under which nothing fails does, so a row must go once its figure is met. A pending list that cannot be read, or a row without a reason, fails the check.

Planted faults
--------------

``tests/faults/centroid_first_row.patch`` is a deliberate test bug in the array compiler. The tiler draws every row with the letters of the first row, so the input pair's ``DABABD/DBABAD`` is drawn as ``DABABD/DABABD``. The patch acts on facing rows and on the input pair alone, the rows that the comparator draws. The netlist follows the drawing, so LVS passes, and the A centroid lies one column pitch from the B centroid (1.26 um, printed by ``make check-layout`` on a copy of the tree that draws the pair in facing rows, with the patch applied). The ``centroid_pattern`` fault of ``signoff/double_tail_comparator.toml`` applies it to a copy of the project, runs ``make check-layout`` there and expects it to fail with ``centroids differ``. A mirrored row would be no use as a fault here, because both rows of ``DABBAD/DBAABD`` read the same backwards and the drawn layout would not change.

``tests/faults/half_width.patch`` is a deliberate test bug in the array compiler. It draws the four A units of the input pair (gate ``inp``) at half width, so the comparator drawn around the pair carries a systematic offset, and its netlist follows the drawing. The ``half_width`` fault applies it to a copy, rebuilds the views with ``make views`` and expects signoff's ``offset_mean`` row to fail. In the sign-off run that adds the comparator's layout, the row read 31.1 mV over 40 samples at tt and 1.2 V under the fault, against 0.62 mV without it. ``test_half_width_fault_moves_the_offset_past_the_limit`` applies the same patch and moves the offset of sample 1 by more than the 5 mV limit on the schematic.

``tests/faults/guard_ring_removed.patch`` draws the comparator without its guard ring, leaving its row cells' strips and their ties. The ``guard_ring`` fault runs ``make check-layout`` on the patched copy and expects it to fail, saying ``guard ring``, since the p-tap falls into two pieces.

``tests/faults/tail_switch_short.patch`` narrows the first-stage tail switch ``T1`` to 0.42 um, and the ``tail_switch`` fault expects ``decision_time`` to fail. The clean layout misses that row already, so signoff cannot judge the fault, and it stays pending with its faulted figures. ``tests/test_layout_checks.py`` applies both patches to copies and holds that each changes what is drawn.
