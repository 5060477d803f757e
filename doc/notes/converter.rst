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
(uic), and holds the sequencer in reset until the clock and the bias have settled (the
conversion started at 3.5 us, and since the synchroniser at 2.5 us). The selects reach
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

Illegal-digit flag read as a voltage
------------------------------------

When the convert bench moved its measures into a .control block, every run left an empty file
named 0.5 in its folder, and digit_error was printed as the voltage on flag.

Cause: in a control line ``>`` redirects the command's output, so ``let digit_error = flag_read >
0.5 * supply_volts`` assigned flag_read and sent the rest to a file. The row still read 0 with
flag low, but it would have read 1.2 with flag high, not 1.

Fix: the comparison is written with ``gt``, which the control language reads as an operator.

Convert bench time step and start
---------------------------------

The convert bench cost 194 to 197 s of CPU a run, and CI makes 27 runs of it.

Fix: the conversion starts 1 us earlier, at 2.5 us, 1.5 us after the end of the supply ramp,
which the startup row shows to be enough for every bias (1.49 us), and the transient takes a
maximum step of 20 ns in place of the 2 ns that its print step implied. The first cuts the run
from 12.7 to 11.7 us and the second the number of time points. One run of the committed deck at
tt and +0.03418 V with ``rusage all`` took 154 s on its own, 20,042 time points (6,051 of them
rejected), and spent 90% of its analysis time loading the device models, so the solver itself is
not the lever.

Both were kept because every row's figure stays within the resolution at which it is printed. The
committed deck was run against the deck before the change (rst_n released at 1.2 us, so the
conversion starts at 3.5 us through the same synchroniser, a 12.7 us transient with no maximum
step, the code read at 12.65 us and the supply averaged from 2.7 to 12.7 us) with ``signoff sim
signoff/weytrip.toml convert`` at each corner, which also runs the three mismatch seeds there. All
27 runs of the rows, and the 6 seeded runs at slow and fast that the command adds, gave the same
code and the same illegal-digit flag. Power moved by -0.020 to -0.023 uW at tt, the corner of the
power rows, within the 0.1 uW to which they are given, by -0.11 uW at slow and by -0.006 to -0.012
uW at fast. One run at tt and +0.03418 V with the earlier start and no maximum step gave 54.850
uW, so 0.004 uW of the change at tt is the step and the rest the start. The rows of the agreement
read the same runs and have no earlier figure (model document).

====== ========= ==== =========== ========== =========== ========== ================= ================
corner input (V) seed code before code after flag before flag after power before (uW) power after (uW)
====== ========= ==== =========== ========== =========== ========== ================= ================
tt     -0.47168       15          15         0           0          54.878            54.857
tt     -0.31348       95          95         0           0          54.871            54.851
tt     -0.13184       188         188        0           0          54.878            54.857
tt     -0.02051       245         245        0           0          54.876            54.854
tt     +0.03418       273         273        0           0          54.876            54.854
tt     +0.12207       318         318        0           0          54.874            54.854
tt     +0.29004       404         404        0           0          54.879            54.859
tt     +0.45605       489         489        0           0          54.881            54.858
tt     +0.03418  1    273         273        0           0          57.294            57.274
tt     +0.03418  2    275         275        0           0          56.886            56.864
tt     +0.03418  3    271         271        0           0          54.865            54.842
slow   -0.47168       15          15         0           0          48.670            48.557
slow   -0.31348       95          95         0           0          48.662            48.550
slow   -0.13184       188         188        0           0          48.664            48.552
slow   -0.02051       245         245        0           0          48.665            48.553
slow   +0.03418       273         273        0           0          48.664            48.551
slow   +0.12207       318         318        0           0          48.661            48.550
slow   +0.29004       404         404        0           0          48.669            48.558
slow   +0.45605       489         489        0           0          48.672            48.559
fast   -0.47168       14          14         0           0          62.453            62.443
fast   -0.31348       95          95         0           0          62.453            62.447
fast   -0.13184       188         188        0           0          62.463            62.451
fast   -0.02051       245         245        0           0          62.462            62.454
fast   +0.03418       273         273        0           0          62.460            62.452
fast   +0.12207       318         318        0           0          62.455            62.447
fast   +0.29004       404         404        0           0          62.468            62.458
fast   +0.45605       489         489        0           0          62.460            62.449
====== ========= ==== =========== ========== =========== ========== ================= ================

Each set of runs took 5 runs at once on 5 cores. Before the change a run took 197, 195 and
194 s of CPU at tt, slow and fast, and after it 162 s at slow and 176 s at fast (the tt runs
after the change also ran the agreement and are not comparable).

The same maximum step was tried on the residue deck, which each agreement and each corner of the
model bench runs. ``signoff sim signoff/weytrip.toml residue --corner tt`` took 92 s as committed
and 76 s with a 20 ns maximum step, but the fit moved from G = 1.997942, D = 0.999375 and
Vos = +0.0029 mV to G = 1.997994, D = 0.999406 and Vos = -0.0002 mV, beyond the resolution at
which the model bench prints them, so the residue deck keeps its step.
