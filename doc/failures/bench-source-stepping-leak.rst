Source stepping leaves a leak on every node
===========================================

Seen
  After the plate drivers moved out of cap_dac into cells of their own,
  ``signoff run signoff/ilitrip.toml`` (schematic array) read codes 197, 239 and
  15 in dc_levels at ss_cold for the levels of codes 196, 238 and 14 (cell 1151.4
  and 1397.5 mV, potentiometer 51.0 mV). Both codes of each of these levels were
  one high. The other five levels, and every level at tt and ff_hot, were right,
  and the dc_code_error row passed at 0.995 LSB. The netlist before the move read
  every level right at ss_cold.

  A scratch copy of the failing run's deck and netlist, run in ngspice at ss_cold
  and not kept in the repository, gave the same codes. In it the floating nodes
  fell at a steady rate while no switch moved, lsb by 9.0 mV/ms and top by
  1.9 mV/ms, against 0.5 mV/ms and less than 0.1 mV/ms with the netlist before
  the move. At the bit-0 decision of every conversion the top node stood 0.94 to
  1.13 mV lower than in the same deck with the drift removed (see Fix), about a
  third of an LSB. The reset switches carried no channel current above 1e-30 A.

Cause
  The two netlists hold the same devices in a different order, apart from 5 fF
  wire loads on the switch gates, which change nothing here. The order decides
  how ngspice finds the operating point. At ss_cold the new netlist fails Newton,
  dynamic gmin stepping and true gmin stepping, and converges by source stepping
  (``Source stepping completed`` in run.log). The old netlist, and the new one at
  tt and ff_hot, converge directly or by gmin stepping. ngspice 45 ends source
  stepping with its gmin of 1e-12 S left on the diagonal of every node, and keeps
  it through the transient as 1 TOhm from each node to ground. On top, lsb and the
  device nodes joined to them this drains a few picoamperes, and by the bit-0
  decision the top node has lost about 1 mV.

  Every level moves up by that much. Bit 0 turns to 1 where its margin at the top
  node was smaller: 0.65 to 0.89 mV at codes 196, 238 and 14, against 1.09 mV at
  120 and 1.20 mV at 170, the other two levels whose bit 0 is clear.

  Three elements show the leak alone: a 1 V step on two 1 pF capacitors in series,
  with 1 POhm on their middle node. With source stepping forced (``.options
  noopiter gminsteps=0``) the middle node falls by 0.25 mV in 1 ms, as 1e-12 S on
  2 pF gives, against 0.2 uV when the operating point converges directly.

Fix
  The circuit was not at fault, and no cell was changed. In the scratch deck,
  ``.options srcsteps=0`` makes ngspice take the transient operating point instead
  of source stepping, and dc_levels then reads all eight levels right at ss_cold
  with a worst error of 0.136 LSB. With ``gmin=1e-15`` instead, lsb moves by
  0.5 uV in 29 us rather than 262 uV.

  ``srcsteps=0`` is now in the [spice] options of ``signoff/ilitrip.toml`` and
  ``signoff/cap_dac.toml``, so that no run depends on the path to its operating
  point. If the transient operating point fails as well, the run fails.

  The configuration now simulates the extracted array, and
  ``signoff sim signoff/ilitrip.toml dc_levels --corner ss_cold`` converges by
  dynamic gmin stepping and reads every level right (0.136 LSB). A scratch
  configuration that adds ``srcsteps=0`` to it gave the same dc_levels figure and
  passed function, dac_steps and cmp_offset at tt (no errors, step error
  0.087 LSB, offset -0.01 mV). All these runs found their operating point by gmin
  stepping, where the option does not act.
