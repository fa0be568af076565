Composition
===========

A block is drawn by placing primitive cells and joining their pins by name. Every primitive generator takes its sizes as arguments and returns a cell whose ports are labelled on metal, and a block reads those pins back from the placed instance instead of repeating coordinates from inside a generator::

    core = layout.create_cell("mixer_core")
    load = draw.place(core, rppd_pair.build(layout, "rppd_pair_load", **sizes), db.Trans(x, y))
    metal, box = load.pin("A2")

Interfaces
----------

.. list-table::
   :header-rows: 1

   * - part
     - form
   * - primitive (placemix/primitives/NAME.py)
     - ``build(layout, name, **sizes)`` returns the cell, ``schematic(name, **sizes)`` returns its SPICE subcircuit
   * - block (placemix/blocks/NAME.py)
     - ``build(layout, record)`` returns the top cell NAME, sized from the sizing record
   * - placemix/cells.py
     - the sizes of every cell of fixed size, the only place besides the blocks that reads the sizing record, and ``build_parts`` and ``schematics``, which draw or render every cell of a {cell: (module, sizes)} table
   * - placemix/primitives/draw.py
     - the drawing helpers that every primitive and block calls
   * - placemix/blocks/channel.py
     - a routing channel between two rows of sub-cells: one Metal4 track a net, Metal3 branches to the pins, packed by the left-edge rule under vertical constraints (the bias DAC)

No module under placemix/primitives imports placemix.sizing, which tests/test_draw.py checks.

Drawing helpers
---------------

.. list-table::
   :header-rows: 1

   * - helper
     - use
   * - ``label(cell, metal, name, box)``
     - a pin box and its text on one metal
   * - ``pins(cell)``, ``pin(cell, name, metal)``
     - the cell's own labelled pins as (metal, box), by name
   * - ``place(parent, child, trans)``
     - an instance whose ``pin(name)`` and ``box(name)`` are in the parent's frame
   * - ``via``, ``via_row``, ``via_pair``
     - one via, a centred row at minimum pitch, two vias side by side
   * - ``contact_row`` (defined in guard_ring.py), ``contact_band``
     - Cont rows on substrate ties and gate pads
   * - ``tie_sides``, ``tie_dummy``
     - the sides of an npn13G2's own substrate tie, and a dummy's terminals joined to the ring
   * - ``npn_row``
     - one row of npn13G2 devices with shared ties, its guard ring and contacted inner tie bands (npn mirror, npn pair and npn array)
   * - ``via_array``, ``via_stack``
     - one level of vias filling a box, with the columns of a large array at the array space (V1.b1, Vn.b1), and the metals from one level to another over a box with an array at every level
   * - ``npn_geometry``, ``mos_geometry``, ``rppd_geometry``, ``cmim_geometry``
     - pins and extents of one PCell variant, read from the kit's cell

A pin is a box on the pin purpose of a metal with a text of the same metal inside it. A text that lies on no pin box, or on more than one, is an error.

Unchanged cells
---------------

The helpers were moved out of the primitives at commit 1d2c523. Every one of the 13 older cells was built before and after the move, and a KLayout ``LayoutDiff`` (with smart cell mapping) of each pair of GDS files reported them equal. The quad was changed afterwards, at 614f7c0, for the balance of its RF pair (balance check manual). When the npn row of the mirror and of the npn pair moved into ``npn_row``, after commit 40e5380, the 13 cells and both blocks were compared the same way with their builds at 40e5380 and were equal.
