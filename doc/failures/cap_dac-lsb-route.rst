Long lsb route under vss metal
==============================

Seen
  In `signoff run signoff/cap_dac.toml`, with the lsb reset switches below the ring and
  lsb taken there through 18 um of met2 under the vss dummies, the extracted netlist held
  6.0 fF from lsb to vss. The boundary step error was 0.177 LSB at tt and
  0.205 LSB at ff_hot, both steps too large.

Cause
  Each fF from lsb to a fixed node makes the LSB-side weights smaller and moves both
  boundary steps by about +0.025 LSB. The shielded route cost about 0.2 fF per um.

Fix
  The lsb reset switches sit in an opening of two units below the LSB-side group, and lsb
  reaches them through a 2 um met4 stub and one via stack. Lsb to fixed nodes fell to
  3.9 fF. With the bridge moved as well (see "Bridge bottom plate couples to bit 2"), the
  worst step error is 0.126 LSB, at ff_hot.
