Layout check
============

The layout check reads finished GDS files and judges two things that the kit's DRC and LVS decks do not: that every device sits inside a guard ring tied to VSS, and that every route declared shielded keeps its shield lines and its ground plane. It works on the layout alone. Connectivity is traced through the kit's layer stack (p+ diffusion, Cont, Metal1 to TopMetal1 and their vias) and nets are named by the metal labels of the top cell, so a shape removed from a GDS is found even where the generator believes it drew it.

Usage::

    python -m placemix.checks.layout --routes design/routes.toml build/gds/CELL.gds ...

``make check`` runs it on every laid-out cell. It prints one line per finding, then a verdict line, and exits with 1 on any finding and with 2 when a file is missing, unreadable or holds more than one top cell.

Guard rings
-----------

A device shape is any of the following.

========== ==========================
device     shape
========== ==========================
npn13G2    emitter window (EmWind)
MOS        GatPoly over Activ
rppd       PolyRes
cmim       MIM
========== ==========================

The substrate tie is Activ under pSD, outside NWell, TRANS and GatPoly. A device shape passes when it lies inside a hole of the tie, and the ring that bounds that hole meets all of these conditions:

* it is closed, which follows from the hole itself, because a gap in Activ or pSD opens the hole to the outside;
* every point of its innermost 0.3 um is within 1.0 um of a Cont on the ring;
* its net carries the label VSS and no other.

Rings can be nested. One passing ring around a shape is enough, and a shape with no passing ring is reported against its innermost ring.

Shielded routes
---------------

design/routes.toml declares each shielded route by its cell, its two nets, its layer and the layer of its plane. A declared cell that is not among the files checked is an error. For each conductor, every edge longer than 2 um must face its partner conductor or a VSS shape on the same layer within 1.0 um, edge to edge, over its whole length. Shorter edges are taken as conductor ends and the corners of bends. The plane is the VSS metal on the layer below, and it must cover the whole footprint of both conductors. Each of the two nets and VSS must also be one piece. A net split in two keeps its label on both pieces and is reported as open, and two nets joined take a combined name, so the conductor is reported missing. For a route this stands in for LVS, which `signoff` does not run on a cell without devices.

Limits
------

======================================= =========
limit                                   value
======================================= =========
ring band judged for contacts           0.3 um
largest distance to a ring contact      1.0 um
largest gap beside a shielded conductor 1.0 um
longest edge taken as an end or corner  2.0 um
======================================= =========

Results
-------

``make check`` at commit 4d6b2f1 (run by .ci/run on a clean clone) printed ``layout check PASS: 13 layouts, 123 devices, 2 routes, 0 findings`` for the HBT quad and the twelve primitive cells. At commit 65cba5b, ``make`` printed ``layout check PASS: 15 layouts, 300 devices, 3 routes, 0 findings`` with the mixer core and the LO buffer added, the third route being the LO buffer's QBP and QBN on Metal2 over a Metal1 plane. The device count is of device shapes, one for each emitter window, gate, resistor body or MIM plate. In the same ``signoff run``, the faults guard_ring_removed (the MOS mirrors drawn without their ring) and shield_removed (the route drawn without one shield line) failed this check with the expected finding, and cut_spacing failed drc.

tests/test_layout_check.py holds the limits on hand-drawn cases: a contact gap of 2.0 um passes and 2.01 um fails, a shield gap of 1.0 um passes and 1.01 um fails. tests/test_primitive_check.py plants a removed ring, a cut ring and a renamed ground on copies of six built cells, and a removed shield line and a removed plane on copies of both routes. Each copy fails.
