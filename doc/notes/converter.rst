Converter design notes
======================

Sequencer selects held constant
-------------------------------

The first co-simulation of the sequencer in ngspice kept every output at 0 through the run,
although clk and rst_n reached it.

Cause: d_cosim maps the first node of its input list to the most significant bit of the
Verilator input vector, not to bit 0, so the node wired as clk drove dlo and the clock input sat
on a constant.

Fix: the wrapper sequencer_cosim orders both vectors most significant bit first, in the order of
the bench's node lists. A run with dhi and dlo held high then gave code 511, as the RSD sum
predicts.

Sequencer library not linked
----------------------------

ngspice's vlnggen script verilated and compiled the sequencer but left no shared library.

Cause: the script reads a non-zero status from its second Verilator call and stops before its
link step.

Fix: make runs the same steps itself (Verilator, the port headers from Vlng.h, the build with
ngspice's shim, and g++ --shared), in build/sequencer.

Operating point of the whole converter
--------------------------------------

The first convert runs at tt stopped at the operating point with gmin stepping, source stepping
and the transient fallback all failed, and NaN on the select nets.

Cause: two things. At the operating point d_cosim's outputs are unknown, and dac_bridge puts an
unknown at half the supply, so every select latch in the mdac started half on. Once that was
cleared (out_undef = 0) the operating point still failed in most runs, since in phase 2 the
summing nodes and the floating bank have no DC path, and whether Newton found a solution
depended on the run length.

Fix: the bench ramps every source up from zero over 1 us and starts the transient from zero
(uic), holds the sequencer in reset until 3.2 us, and converts from 3 to 13 us. The selects reach
the mdac through 1 kOhm, the output resistance of the sequencer's drivers. The power-up also
exercises the bias block's start-up in every convert run.
