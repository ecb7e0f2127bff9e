Via3 off the grid in the core's channels
========================================

Symptom
-------

With the devices of A2's adaptive bias added to the MOS block, ``signoff run
signoff/core.toml`` failed DRC on V3.a (Via3 width 0.19 um): six Via3 squares in one channel
of the top cell, at x = 756.917 um.

Cause
-----

``Painter.vias`` in layout/core.py centres an array of Via3 squares on the overlap of a riser
and a track, and rounded each edge of a square to the 5 nm grid on its own. A centre off the
grid, here from a block width that the new devices changed, rounded the two edges apart, and
the squares came out 0.185 or 0.195 um wide.

Fix
---

The centre of each square is put on the grid first, so that both edges move with it and every
square stays 0.19 um. DRC on the core then passed again.
