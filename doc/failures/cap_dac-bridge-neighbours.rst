Bridge bottom plate couples to bit 2
====================================

Seen
  In `signoff sim signoff/cap_dac.toml dac_steps --corner tt` on the extracted array,
  with the bridge at the centre of the LSB-side group, the 7 to 8 step read 0.887 LSB
  and the 127 to 128 step 0.966 LSB. The extracted netlist held 0.84 fF from plate2 to
  top, against 0.03 fF from plate1 and plate0.

Cause
  The bridge's bottom plate is the top node. Three bit 2 units sat beside it, with
  1.1 to 1.2 um of gap between met3 plates, and each added about 0.28 fF of plate-to-top
  coupling. Charge from a plate straight to the top node weighs 0.23 LSB per fF, so bit 2
  grew by 0.19 LSB. The gap cannot hold a vss met3 shield, because the kit keeps other
  met3 1.2 um from a MIM bottom plate and 1.34 um from capm.

Fix
  The bridge sits above the group with vss dummies on three sides and the MSB-side
  dummy unit on the fourth, whose weight never enters a code step. Plate2 to top fell to
  0.03 fF, and the steps at tt are 1.091 and 1.108 LSB.
