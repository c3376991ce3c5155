==================================
Kick records of the mux and strobe
==================================

Two records outside CI measure the kicks that the design review of the
signed-off revision saw in a three-conversion whole-circuit run: the kick on
the mux output ``vin`` when sampling ends, and the kick of the latch's reset
edge on the preamplifier's pre nodes. Both were run with the offset trim in
place. The mux record ran the whole circuit with the extracted array and
every other block a schematic, before the comparator was drawn and its pre
nodes got their capacitors. The strobe record below is of the present
comparator, on schematics.

1. Mux output kick
==================

Run: ``make vin-kick`` (``signoff sim runs/vin_kick.toml vin_kick --corner
ss_cold,ff_hot --at cell_level=0,1.5 --at pot_position=0,1``), the whole
circuit in normal mode for four conversions, the cell held at 0 or 1.5 V and
the potentiometer's 200 kOhm wiper at either rail. The extremes are read from
the first sampling after the reset release to the end of the run. The charge
through the off channel's switch is the integral of its two devices' drain
currents over each hold phase, from 5 us before sampling ends to 13 us before
EOC, summed over the two hold phases of each channel.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 12 12 12 16 16

   * - Corner
     - Cell (V)
     - Pot
     - vin min (V)
     - vin max (V)
     - tap min (V)
     - Off-switch charge, pot / cell (fC)
     - Off-switch peak (nA)
   * - ss_cold
     - 0
     - 0
     - -0.019
     - 0.019
     - -0.006
     - 1e-8 / 3e-9
     - 3e-8
   * - ss_cold
     - 0
     - 1
     - -0.019
     - 0.904
     - -0.006
     - 1.2e-4 / 1.2e-4
     - 2.5e-7
   * - ss_cold
     - 1.5
     - 0
     - -0.018
     - 0.906
     - 0.717
     - 1.2e-4 / 1.2e-4
     - 2.5e-7
   * - ss_cold
     - 1.5
     - 1
     - 0.288
     - 0.914
     - 0.739
     - 5e-19 / 5e-19
     - 3e-20
   * - ff_hot
     - 0
     - 0
     - -0.031
     - 0.011
     - -0.031
     - 0.002 / 0.0002
     - 0.004
   * - ff_hot
     - 0
     - 1
     - -0.031
     - 0.902
     - -0.031
     - 16.9 / 16.9
     - 0.035
   * - ff_hot
     - 1.5
     - 0
     - -0.028
     - 0.905
     - 0.705
     - 16.9 / 16.9
     - 0.034
   * - ff_hot
     - 1.5
     - 1
     - 0.353
     - 0.920
     - 0.705
     - 7e-13 / 8e-13
     - 7e-14

``vin`` never falls more than 31 mV below ground, so no junction of the mux
or of the array's input switches is forward biased. With both inputs high,
the array's sampling end pulls ``vin`` down to 0.29 V at ss_cold and 0.35 V at
ff_hot, and the on channel restores it. The off switch passes charge only
where its two sides sit 0.9 V apart: 16.9 fC over two hold phases at ff_hot,
a steady leakage of at most 35 pA that is there with or without the kick. At
the divider tap (0.72 MOhm seen from the tap) that is 25 uV, under 0.01 LSB,
and on the potentiometer (at most 50 kOhm) less. At ss_cold the leakage is
six orders smaller. The weak point is closed.

The same run read the preamplifier's pre nodes and the trim switch nodes at
the ``vdd`` end of each load in the whole circuit: the pre nodes rose up to
0.84 V above ``vdd`` at ss_cold and 1.20 V at ff_hot, and the trim switch nodes
(code 0, every switch closed) at most 0.27 mV and 0.44 mV above ``vdd``.

2. Strobe kick
==============

Run: ``make strobe-kick`` (``signoff sim runs/strobe_kick.toml strobe_kick
--corner tt,ss_cold,ff_hot,ff_hot_lowvdd --schematic``), the comparator with
its bias and the trim decode at codes 0, +15 and -15, with ``inp`` at ``vcm``
and ``inn`` on a 1.1 pF node that floats from 4.5 us on, as the top node does
in a conversion. The record runs on the schematics, because it probes device
nodes that the extracted comparator does not keep. The input differences are
0, 10 mV each way, and 300 mV each way, which drives all of the tail current
into one load as the first bits of a conversion do. The second strobe (5 to
7 us) is read: the pre nodes and the trim switch nodes above ``vdd``, the
input pair's drain to source, the latch input gates to their drains and
sources, the largest forward current of any trim pfet junction, the peak
excursion of the floating node, and what it keeps at 8.9 us, just before the
next strobe. Each pre node carries its 140 fF MIM capacitor.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Corner
     - Pre node above vdd (mV)
     - Input pair drain to source, peak (V)
     - Latch input gate to channel, peak (V)
     - Trim switch node above vdd (mV)
     - Trim junction, largest forward current (A)
     - Top node peak (mV)
     - Top node left before the next strobe (mV)
   * - tt, 1.8 V
     - 164
     - 1.62
     - 1.80
     - 15.6
     - 1.7e-15
     - 2.10
     - 0.045
   * - ss_cold, 1.62 V
     - 114
     - 1.43
     - 1.62
     - 10.6
     - 1.8e-15
     - 1.17
     - 0.057
   * - ff_hot, 1.98 V
     - 227
     - 1.84
     - 1.98
     - 22.1
     - 3.6e-14
     - 2.93
     - 0.045
   * - ff, 85 C, 1.62 V
     - 168
     - 1.41
     - 1.62
     - 16.7
     - 2.9e-14
     - 2.60
     - 0.036

The kick is largest when the preamplifier is driven to one side: the pre node
that carries no current is held by its load alone, and the latch's reset edge
lifts it through the latch input devices' capacitance. Without the pre-node
capacitors the same record read 1.18 V at ff_hot, with 2.57 V across the
input pair. With them the input pair never sees more than the supply across
its drain and source, and no gate oxide of the latch sees more than the
supply. The pre_kick row holds the pre nodes to 0.3 V above ``vdd`` at every
corner in CI, on the extracted comparator. The extraction keeps the inner
nets under their schematic names, so a copy of the pre_kick run at ff_hot
(``signoff sim signoff/ilitrip.toml pre_kick --corner ff_hot``, its deck
extended to read ``tail``, ``sa_tail``, ``drain_a`` and ``drain_b``, code 0)
read the extracted comparator too: 202 mV above ``vdd`` on the pre nodes,
at most 1.78 V from drain to source of the input pair and at most 1.97 V
between a latch input gate and its drain or source, within the 1.98 V
supply.

The trim switch nodes rise above ``vdd`` only when the kicked side's groups
are inserted (code +15 or -15). At 22 mV of forward bias a pfet junction
passes at most 3.6e-14 A, 1.4e-4 fC over a strobe period, at ff_hot. No trim
switch junction conducts.

The floating top node follows ``pre_p`` through the gate-drain capacitance of
the input device on ``inn``: it moves by up to 2.9 mV (0.83 LSB at the top
node) within the reset edge, and returns as the pre node settles. One whole
strobe cycle leaves at most 0.057 mV (0.016 LSB) on it before the next
decision. The whole-circuit rows carry this at every bit, trim included.
