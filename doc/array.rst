Primitives and array compiler
=============================

Every cell is one ``phetile.cell.Cell`` object. It holds the drawn boxes and labels, the devices with their terminal nets, sizes and gate centres, and the port order. The tiler (``Cell.write_gds``), the netlister (``Cell.write_spice``) and the position record (``Cell.write_record``) all read that object, so a size or a net can only differ between the views where the drawing code is wrong, and LVS finds that. Coordinates are integers in nanometres on the 5 nm grid, and every drawing rule the primitives use is named in ``phetile/tech.py`` as in the PDK's rule manual.

Primitives
----------

.. list-table::
   :header-rows: 1

   * - primitive
     - file
     - drawing
   * - MOS unit
     - ``primitives/mos.py``
     - ``nfet_01v8_lvt`` or ``pfet_01v8_lvt`` fingers with source and drain alternating, a poly head joining the gates and one gate contact on it, contacts up to met1 on every source and drain
   * - device layers
     - ``primitives/mos.py``
     - the implant (nsdm or psdm, nsd.5a or psd.5a) and lvtn (lvtn.4b) over a group of units, and for a pMOS the n-well at the difftap.8 enclosure
   * - p-tap
     - ``primitives/tap.py``
     - tap under psdm, licon.7 enclosure all round, contacted up to met1
   * - n-tap
     - ``primitives/tap.py``
     - tap under nsdm, contacted up to met1, in an n-well of its own at the difftap.10 enclosure
   * - guard ring
     - ``primitives/guard_ring.py``
     - four p-taps closing a ring around a box
   * - n-tap ring
     - ``primitives/guard_ring.py``
     - four n-taps closing a ring, and one n-well over the ring and its hole
   * - contacts and vias
     - ``primitives/contact.py``
     - centred cut arrays, via1 with the wide enclosure along each wire, and via2 with the wide met2 enclosure (via2.5) along its track and met3 at the m3.4 enclosure
   * - wire and label
     - ``primitives/wire.py``
     - straight wires, port text with a pin shape on li, met1, met2 or met3

The project's floor on device size is L = 0.35 um and W = 0.42 um a finger, for both devices. A smaller size raises ``TechError`` naming the rule, and so does a device the library does not draw (``nokit`` in the tests).

The pMOS unit is the nMOS unit's diffusion, poly and contacts. Whoever places it draws the device layers over the group, so that one n-well covers every pMOS of the group and no two wells sit closer than nwell.2a.

A MOS unit of ``nf`` fingers spans ``nf * L`` of gate plus its source and drain regions. A region between two gates is 0.28 um wide (licon.1 plus licon.11 on both sides), an end region is 0.29 um (licon.11, licon.1 and the licon.5c enclosure), and a region shared with the next unit is drawn as half of an inner one by each unit. The poly head sits 0.25 um above the diffusion, which clears licon.14 for its contact and li.3 and m1.2 against the drain contacts below.

Patterns
--------

A pattern lists rows top first, separated by ``/``. Each capital letter is one unit of its group, and ``D`` is a dummy. ``phetile.pattern.parse`` refuses a pattern, with ``PatternError``, for:

* rows of unequal length, an empty row, a space, a lower-case letter or a letter outside the groups given, each naming the row and column (counted from 1)
* group unit counts that differ from the ratio the caller gives (1:1 unless stated)
* a pattern of dummies only

A pattern whose groups do not share a centroid is accepted, and the header comments of its netlist say so. The input pair uses ``DABABD/DBABAD``, whose mirror about the vertical axis exchanges A and B. ``DABBAD/DBAABD`` maps A onto A under that mirror and is kept as a compiler case.

Array compiler
--------------

``phetile.array.Array`` places one unit a letter on a common column grid, so a column sits at the same x in every row. Neighbours share a diffusion where the touching terminals carry the same net in every row, otherwise a 0.34 um gap separates the islands. Units with an odd finger count are mirrored where that lets them share. Where the pattern is mirror-symmetric, the flips of each row are chosen symmetric whenever that shares as many boundaries, because an uneven choice moves the column pitch on one side and with it the centroid of every group. Dummies have gate, source and drain on the body net, so LVS drops them as shorted devices.

Each row has its source and drain tracks in met2 below the diffusion and its gate tracks in met2 above the poly heads, 0.26 um wide on a 0.54 um pitch. Every terminal's met1 strap runs straight to its own track and drops a via there. Each track runs only from its first to its last via. A net with tracks in more than one row is joined by a vertical met1 strap at the side of the array. The pair of nets that the pattern's mirror exchanges (``dip`` and ``din``, ``inp`` and ``inn``) are strapped on opposite sides, so the two halves of a mirror-symmetric pattern carry the same wiring. Row by row the track order follows the letter map that turns the first row into that row, so each drain takes the near and the far track position equally often. A net that two groups share, such as a current mirror's gate on the other group's drain, keeps a track in every row that uses it. ``Array.build`` works in three steps that share a ``Tiling``: ``columns`` fixes the flips, the shared boundaries and the places of units and straps, ``tile`` draws each row with its terminals strapped to their tracks, and ``strap`` draws the side straps and the tracks. ``finish`` then labels, lays the implants, sets the ports and closes the ring. A parent cell reads the tracks and body straps of the built array from ``Array.tiling`` and ``Array.body_straps``, as the comparator does to drop its drain wiring onto the pair. ``drain_spacing`` (0 unless given) keeps every track and side strap of a group's drain that much further from its neighbours. The input pair takes 0.5 um (``DRAIN_SPACING``), which ``runs/input_pair.md`` weighs against its area.

Facing rows
~~~~~~~~~~~

``facing=True`` (``--facing``) draws one or two rows of two-finger units for a pair whose drains must carry little wiring. The lower row is drawn upside down, so both rows have their gate heads on their outer side and turn their drains into one channel between them. Each row's drains take lines of their own in the channel, the first over the poly end caps, and each line runs only between its own row's columns. The upper row's lines are nested round the lower row's, so a net drained in both rows has its two lines side by side in the middle of the channel. Those two are linked in met1 on one of the net's own columns. Any other drain with a line in each row is joined in met3 at the place where no other net's column runs between its lines, then where its lines need the least extension, then nearest the axis, and m3.2 clear of every other join. Each outer side holds, from the heads outward, the row's source tracks, the first just past the heads, its gate tracks and the body track, and a dummy's drain runs outward through its own gate contact. Contacts are split: a drain is contacted over the 40 % of the finger away from the gate head and a source over the 40 % next to it, so the drain and source contact columns never run side by side. A source joins its two rows beside the channel, on its column nearest the axis that lies clear of every channel line, moved out into the gap between that unit and its neighbour where there is one. The join is met2 where no other net's track lies between the source's tracks, and met3 otherwise. A source with no column clear of the channel is joined in met3 on the axis where it has a column there on every track, and the gates are joined in met3 at their side places, which are a join and m3.2 apart. A gate is never joined on the axis, even where it has a column there on every track, because that join would cross the drain channel. Each drain's lines span only its own columns, so where the groups do not lie alike about the channel, as in a single row, the two drains carry unequal wiring. In the review of the redrawn facing rows (``doc/design_review.rst``) a single row ``DABBAD`` of 2/0.35 um nMOS units extracted 0.86 fF on the outer group's drain against 0.69 fF on the inner one's. ``Array.tiling`` gives each met3 join's x and span (``joins``), each met1 or met2 link (``links``) and each drain column's x, net and extent (``columns``), from which a parent cell carries the drains and the source on.

The compiler refuses facing rows of other than two fingers a unit (the sources must lie at the unit's ends, clear of the gate contact), of more than two rows, with fingers under 1 um, and where a group's drain is shared with another group or with a gate or source net. The contacts cover less of each region than a full contact column, which adds series resistance that the extraction does not see: about 150 ohm a 2 um nMOS region against 31 ohm fully contacted, from n+ diffusion at 120 ohm a square and 185 ohm a licon cut (an estimate from those figures, not simulated). The facing size cases of ``tests/cases/array_sizes.tsv`` (``array_facing`` to ``array_facing_pmos``) hold one and two rows, three groups, rows of one group each and pMOS to DRC and LVS.

The body net is strapped on both outer edges, and those straps are tied to a p-tap guard ring 0.4 um outside the array. Only ``bare=True`` (``--bare``) leaves the ring out, for an array that a parent cell places and taps. A bare array fails LU.2 and has an untied body on its own, so it is never signed off as a cell.

An array of ``pfet_01v8_lvt`` units (``--device pfet_01v8_lvt``) takes ``vdd`` as its body. Its dummies sit on ``vdd``, and it is closed in an n-tap ring under one n-well that covers the ring and the units. The size cases ``array_pmos`` and ``array_pmos_min`` hold it to DRC and LVS.

The ring is the array's only tap, so it must reach every diffusion within LU.2 (LU.3 for the n-tap ring of a pMOS array). Magic's rule grows 14.915 um from the ring's contacts, which sit 0.12 um (licon.7) inside its inner edge. The compiler refuses, with ``TechError``, an array with any source or drain region more than 14.5 um inside that edge. The channels are left out, as in Magic's rule. The margin comes from a probe in ``runs/array_sizes.md``, in which Magic passed diffusion 14.75 um inside the ring and flagged it at 14.85 um.

Neighbouring gate contacts of one row can sit closer than npc.2 (0.27 um) where units share a diffusion and the gate is short, as with single 0.35 um fingers. The compiler then fills the gap between their NPC shapes, as the rule asks.

The netlister writes one kit device instance a unit, dummies included, with ``nf`` and with ``ad``, ``as``, ``pd`` and ``ps`` from the drawn regions, and never uses ``m=``. The perimeters count the gate edges, as the kit's models expect (``permod = 1``) and as Magic's extraction writes them. A region between two gates has a perimeter of twice its width plus two finger widths, an end region adds its outer edge and one gate edge, and a region shared with the next unit is split in halves, each with one gate edge. Summed by net, the drains and sources of the input pair and of the size cases ``array_min_nf3`` and ``array_three`` agree with signoff's extracted netlist, and ``tests/test_junctions.py`` holds this within 1 %.

The netlist's header comments name the command that wrote it, the pattern, and whether the groups share a centroid, with the centroid of each group.

Size cases
----------

``tests/cases/array_sizes.tsv`` lists the compiler's own size cases, one a row with its pattern, fingers, W, L and further options (``-`` takes the command's default). ``make`` draws each with the array command into ``build/cases``, and each is a cell of ``signoff/double_tail_comparator.toml``, held to DRC and LVS on every run. ``tests/test_sizes.py`` holds the list, the Makefile's commands and the configuration's ports to each other.

.. list-table::
   :header-rows: 1

   * - case
     - what it holds
   * - ``array_dabbad``
     - the command's defaults
   * - ``array_min_nf1``, ``array_min_nf3``
     - the smallest legal finger (0.42/0.35 um) with one finger and with three
   * - ``array_long``
     - L of 1.2 um, and the device given by its full kit name
   * - ``array_nf4``
     - four fingers
   * - ``array_wide``
     - one finger 5 um wide
   * - ``array_three``
     - three groups
   * - ``array_four_rows``
     - four rows
   * - ``array_pmos``
     - a pMOS array in its n-tap ring
   * - ``array_pmos_min``
     - the smallest legal pMOS finger with one finger

Row cells
---------

``phetile.rows.RowCell`` draws the comparator's small cells, whose devices have different sizes and are wired as logic rather than as an array. It takes the schematic's ``Device`` objects, each placed as one unit at a given x (``Placement``), and builds a ``Cell`` with the same three views as the compiler. Units do not share diffusions, so each device keeps the junctions of an unshared unit, as the sizing study simulated it.

The nMOS units sit in one row above a p-tap strip on ``vss``. The pMOS units sit in a second row, flipped so that their gate heads face down, below an n-tap strip on ``vdd`` and inside one n-well that reaches the strip. Four channels of met2 tracks, 0.28 um wide on a 0.5 um pitch, hold the wiring: below the nMOS row for its sources and drains, above it for its gates, below the pMOS row for its gates and above it for its sources and drains. Every terminal's met1 strap runs straight to its net's track in the next channel, so no two straps meet. A source on the row's body net runs to its strip instead. A net with tracks in more than one channel is joined by one met3 wire from its lowest to its highest track, with a via2 on each. The join is placed where it runs alongside the fewest straps of other nets, to keep its coupling small, and two joins that overlap in height keep m3.2 apart.

A cell may name mirror pairs of nets, such as ``latp`` and ``latn``. ``mirror_pair`` places two equal units as mirror images about the cell's axis, the second drawn as the first flipped, so that the image is exact even where a gate contact snaps to the grid. The router gives the second net of a pair the mirror image of the first net's join, and the two nets' tracks share a line wherever they do not overlap. Where the two tracks of a pair would overlap, because the nets cross the axis as a latch's do, they take the lowest and the highest line of the channel, so they run apart. In the nMOS gate channel the first net of the pair takes the lowest line, and in the pMOS gate channel the highest, so the two gate channels meet on the same net.

Each strip is the only tap of its row, so a finger must end within 14.5 um of it, the margin that the compiler keeps for LU.2 and LU.3. ``RowCell`` raises ``TechError`` for a finger beyond that reach, units closer than difftap.3, a unit or axis off the grid, a device placed twice, a port listed twice, a body other than the row's supply, a gate on a supply, a source or drain on the other row's supply, a port on no device, and a mirror pair of unequal units.

Position record
---------------

The record is a CSV file with a header row and one row a unit, and nothing else, so every CSV reader takes it without options.

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - ``device``
     - instance name in the netlist, without its ``X``
   * - ``group``
     - pattern letter, ``D`` for a dummy
   * - ``row``, ``column``
     - place in the pattern, from 0, top row first
   * - ``x_um``, ``y_um``
     - centre of the unit's gates in the top cell's frame
   * - ``w_um``, ``l_um``, ``nf``
     - unit width over all fingers, gate length, fingers
   * - ``mirrored``
     - 1 where source and drain are exchanged to share a diffusion

Input pair
----------

``phetile.cells.input_pair`` draws ``DABABD/DBABAD`` with 4/0.35 um units of two fingers (16/0.35 um a side), the unit that the second sizing attempt chose, in facing rows inside a p-tap ring and with 0.5 um of extra spacing around its drain lines. The comparator places the same array bare inside its own ring.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ``dip``, ``din``
     - drains of the A (``inp``) and B (``inn``) groups
   * - ``inp``, ``inn``
     - gates
   * - ``tail``
     - common source
   * - ``vss``
     - dummies, body and guard ring

The extracted wiring of this cell, by net, is reported in ``runs/input_pair.md`` with the run that made it.
