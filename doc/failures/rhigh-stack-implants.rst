Stacked rhigh bodies too close for their implants
=================================================

The R1 segments are stacked four to a column, and the trimmed units of R1 and R2 share their
column with a dummy. The kit's rhigh PCell draws pSD, nSD and EXTBlock 0.61 um beyond each end
of the body, so with 1.5 um between two bodies the implants of neighbours were 0.28 um apart.
The kit's deck asks for 0.31 um (pSD.b and EXTB.b), and the first cut of layout/passives.py
gave 26 markers of each in the whole block (signoff run of build/layout/passives/check.toml,
drc only, before the first commit of the passives).

We now leave 1.6 um between stacked bodies (STACK_GAP in layout/passives.py). Bodies side by
side are 1.6 um or more apart and were never affected.

The same run found the contacts of the substrate ring off the 5 nm grid (cont_drw_Offgrid),
because they were spread by fractions of the ring's length. They now sit on a fixed 0.5 um step
from the ring's corner. The schematic's R1 segment (15.803 um x 18.731 um) and trimmed base unit
(56.478 um) are off the grid too, so they are drawn at 15.805 um x 18.730 um and 56.480 um, well
inside the 1 % that the comparison allows.
