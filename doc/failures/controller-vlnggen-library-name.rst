vlnggen names the library ".so"
===============================

Seen
  ``ngspice vlnggen -- --top-module ilitrip_cosim ilitrip_ctrl.sv ilitrip_cosim.sv``
  built without an error, but left a hidden ``.so`` and an ``_obj_dir`` folder,
  and no ``ilitrip_cosim.so`` for d_cosim to load.

Cause
  vlnggen takes the library name from the first argument that ends in ``.v``.
  With SystemVerilog sources no argument matches, and the name is empty.

Fix
  The Makefile links ``rtl/ilitrip_cosim.sv`` as ``build/cosim/ilitrip_cosim.v``
  and passes the link, which Verilator still reads as SystemVerilog. The target
  also checks that ``build/cosim/ilitrip_cosim.so`` exists.
