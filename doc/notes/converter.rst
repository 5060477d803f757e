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

Every sign-off convert run on one input
---------------------------------------

The convert bench gave plausible codes under ``python3 -m weytrip.convert``, but under
``signoff run`` its eight runs at a corner would all have converted the same input.

Cause: the deck set a default ``.param vin=0.12207``. signoff writes its own value of vin ahead
of the deck, and the later definition wins, so every sign-off run used the default. The runner
of ``make convert`` appends its value after the deck, which hid the fault. The comparator
benches had the same fault with dvcm and cload.

Fix: the benches set no default for a parameter that the configuration sweeps. The sign-off run
now reads eight different codes at each corner, and the swapped-reference fault is shown to be
missed (see signoff/pending).

Sequencer at the edges of its windows
-------------------------------------

The co-simulated sequencer captured the digits at the falling clk edge
and changed its selects 0.5 ns later, so the convert bench could not show a late capture or a
late select.

Fix: the bench delays the sequencer's clock by 1 ns and its outputs so that the selects reach
half swing about 2 ns after clk falls, the limits that the sequencer's flow is to be held to.
In the full sign-off run on the schematic the codes at tt, slow and fast stay within 1 LSB of
the ideal codes.
