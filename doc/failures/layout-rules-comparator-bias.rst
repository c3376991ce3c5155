Rule checks failed by the first drawings of the comparator and bias
===================================================================

Seen
  The first builds of ``layout/comparator.py`` and ``layout/bias.py`` failed
  DRC (``signoff run signoff/comparator.toml --only drc,lvs``) on these
  rules, each found by Magic or KLayout and mended before LVS was run.

  - x.1b, off the 5 nm grid: trim segment centres taken from a division of
    the column height, and the via on the first bias column's top end.
  - licon.2, then nsdm.1: the ring contacts of the abutting pull-up and reset
    pfets sat too close, and moving the devices apart broke the implant
    spacing.
  - met1.6: the generated gate pad of a trim pfet is under the minimum area
    on its own.
  - m4.1: a met4 wire ending at the middle of another left a notch below the
    minimum width.
  - met1.2: the latch-node wires ran too close to the cross pair's 0.46 um
    gate pads.
  - li.3: a 0.29 um li pad on the bias inverter's input sat 0.09 um from its
    output.

Cause
  Drawing slips, and two properties of the kit's views: the sky130_fd_sc_hd
  cells carry their supply rails on li only, with no met1, and the
  generator's device rings carry side contacts that clash when two rings
  abut.

Fix
  Positions rounded to 0.01 um; the two pull-up pfets generated without ring
  side contacts (``glc 0 grc 0``) so that they abut cleanly; a met1 pad on
  each trim gate, which also carries its label; square-ended wires in the
  comparator script; the latch-node wires moved to met2 with the crossing on
  met3; the bias inverter's input contact landed on its own li with no pad;
  the set-reset row's met1 rails drawn by the script.
