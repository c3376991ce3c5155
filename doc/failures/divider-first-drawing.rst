Rule check and wiring faults of the first divider drawing
=========================================================

Seen
  The first build of ``layout/divider.py`` failed KLayout's DRC on x.1b
  (16 met1 vertices off the 5 nm grid, at the dummy columns' heads). Later,
  a copy of the script with one dummy joined to the end of the run below the
  tap failed LVS on more than the length it was meant to show: the vss port
  lacked terminals of the decoupling gates and a column end.

Cause
  The head centres were taken from the generated row as drawn, midway
  between 159.07 and 161.175 um, so the dummy straps ended off the grid.
  The left vss rail was drawn only up to the top vss track, which assumed
  that the run below the tap always leaves at the top. With an odd segment
  count it leaves at the bottom, and the rail was reduced to a stub.

Fix
  The head heights are rounded to 0.01 um. The rail spans every vss track at
  either end, and the tap spine every decoupling gate and its track. With
  both changes the odd run fails LVS on its length alone (3819 um in the
  schematic against 4137.2 um in the layout).
