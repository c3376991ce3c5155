Short and rule checks in the first mux drawing
==============================================

Seen
  The first build of ``layout/input_mux.py`` failed the match in
  ``signoff extract`` with sel_b joined to vss, and once that was mended it
  failed DRC (``signoff run`` with ``--only drc,lvs``) on these rules.

  - nsdm.1 and psdm.1: the rings of the two pfets, and those of the two
    nfets, stood side by side with their implants 0.11 um apart on the
    centre line.
  - met2.2: the pad of the via from sel_b to met3 sat 0.015 um above the
    pad on the inverter's output contact, which left a notch.
  - x.1b, off the 5 nm grid: the vin join, centred between the rows at
    1.3875 um.

Cause
  Drawing slips. The via helper drew every level from met1 up, so the via
  from the left spine to the met3 crossing put a met1 pad on the vss strap
  under the spine. The column pitch was taken from the rings' outer edges
  and not from their implants.

Fix
  The via helper starts at the level asked for, and the crossing vias start
  at met2. The two rings of each row share their inner side on the centre
  line (columns at 0.79 um either side), which also narrows the block. The
  crossing tracks moved up to 6.45 and 7.15 um, and the join is rounded to
  0.01 um.
