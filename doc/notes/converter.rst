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

These runs were made with the first drawing of the comparator pair. The step was checked again
after the p1d change, with the loads that the bench then got (sections below).

The same maximum step was tried on the residue deck, which each agreement and each corner of the
model bench runs. ``signoff sim signoff/weytrip.toml residue --corner tt`` took 92 s as committed
and 76 s with a 20 ns maximum step, but the fit moved from G = 1.997942, D = 0.999375 and
Vos = +0.0029 mV to G = 1.997994, D = 0.999406 and Vos = -0.0002 mV, beyond the resolution at
which the model bench prints them, so the residue deck keeps its step.

Convert bench stopped at slow after the p1d change
--------------------------------------------------

Once p1d ran on its own track and M36 was 3u long, the convert deck of the section above (20 ns
maximum step, trtol 1, no load on ibias, dhi or dlo) stopped at slow and +0.29004 V with a
timestep too small at 3.5 us, as clk fell; the other 32 runs at the three corners completed. A
copy of that run with trtol 7 stopped at 9.004 us, 4 ns after clk rose, and with 1 pF on ibias as
well at 7.004 us. With 1 pF on ibias and trtol 1 it completed, as it did with 20 fF more on dhi
and dlo.

Cause: numerical, at the comparator's decisions and the gates' reset, as in the mdac design
notes (Time step stopped as lat rose): small changes of the drawing or the deck move the stop
from one run to another.

Fix: the convert bench gets the loads that the other benches have: 1 pF of pin and wire
capacitance on ibias, and 20 fF on dhi and dlo for the sequencer's input pins and the route to
them, the load of the row decision. With them, all 33 runs below completed at a 2 ns and at a
20 ns maximum step, with trtol 1.

Convert bench time step and tolerance
-------------------------------------

The 20 ns step was checked again on the present drawing and loads, against a 2 ns step, with
``signoff sim signoff/weytrip.toml convert --corner CORNER`` at each corner (the 8 inputs and the
3 mismatch seeds; residue is the largest residue difference of the agreement, tt without
mismatch only). Every code and illegal-digit flag (0 in all runs) is the same. Power moves by
+0.001 to +0.008 uW, within the 0.1 uW to which the power rows are given. The residue difference
moves by -0.0054 to +0.0064 mV, within the 0.01 mV to which agree_residue is given; its largest
value over the eight inputs is 0.2851 mV with 2 ns and 0.2824 mV with 20 ns. The 20 ns step stays.

====== ========= ==== ======== ======== ========== ========== ============== ==============
corner input (V) seed code 2 ns code 20 ns power 2 ns power 20 ns residue 2 ns   residue 20 ns
                                        (uW)       (uW)       (mV)           (mV)
====== ========= ==== ======== ======== ========== ========== ============== ==============
tt     -0.47168       15       15       54.766     54.770     0.2851         0.2824
tt     -0.31348       95       95       54.765     54.769     0.2012         0.2012
tt     -0.13184       188      188      54.775     54.780     0.0425         0.0489
tt     -0.02051       245      245      54.775     54.780     0.0716         0.0698
tt     +0.03418       273      273      54.781     54.785     0.0813         0.0759
tt     +0.12207       318      318      54.778     54.782     0.1365         0.1341
tt     +0.29004       404      404      54.791     54.796     0.1887         0.1912
tt     +0.45605       489      489      54.795     54.799     0.2806         0.2798
tt     +0.03418  1    273      273      57.195     57.200                    
tt     +0.03418  2    275      275      56.781     56.786                    
tt     +0.03418  3    271      271      54.759     54.765                    
slow   -0.47168       15       15       48.616     48.616                    
slow   -0.31348       95       95       48.611     48.612                    
slow   -0.13184       188      188      48.619     48.621                    
slow   -0.02051       245      245      48.624     48.625                    
slow   +0.03418       273      273      48.629     48.630                    
slow   +0.12207       318      318      48.624     48.624                    
slow   +0.29004       404      404      48.637     48.637                    
slow   +0.45605       489      489      48.639     48.640                    
slow   +0.03418  1    273      273      51.261     51.262                    
slow   +0.03418  2    275      275      50.845     50.847                    
slow   +0.03418  3    271      271      48.647     48.649                    
fast   -0.47168       14       14       62.245     62.252                    
fast   -0.31348       95       95       62.254     62.261                    
fast   -0.13184       188      188      62.260     62.266                    
fast   -0.02051       245      245      62.268     62.273                    
fast   +0.03418       273      273      62.260     62.266                    
fast   +0.12207       318      318      62.261     62.269                    
fast   +0.29004       404      404      62.279     62.287                    
fast   +0.45605       489      489      62.275     62.280                    
fast   +0.03418  1    273      273      64.573     64.576                    
fast   +0.03418  2    275      275      64.172     64.176                    
fast   +0.03418  3    271      271      62.204     62.208                    
====== ========= ==== ======== ======== ========== ========== ============== ==============

The six sets ran at once, two runs each, on 8 cores, and took 31.3 to 33.1 CPU-minutes a set with
20 ns (11 runs, and at tt the agreement's block runs) and 35.4 to 36.1 with 2 ns, about 170 and
195 s a run.

ngspice lowers trtol from 7 to 1 for every deck that holds XSPICE devices, as the convert deck does
with its bridges and the sequencer, unless the control variable xtrtol is set, and the other
benches run with 7. One run at tt and +0.03418 V before the loads were added, two runs at once,
took 147 s at trtol 1 and 95 s with ``set xtrtol=7``, with the same code, 0.006 uW more power, and
residues that differed by 0.001 mV in the first amplify phase and 0.4 mV in the last, since each
phase doubles the difference of the one before. With the loads and a 2 ns step, xtrtol = 7 stopped
two of the seven slow runs that ended, with a timestep too small (-0.31348 V at 4.085 us with no
node named, and -0.13184 V at 7.086 us at node vrefp, both about 85 ns after clk rose, as phase 2
ended), and moved the residue difference at tt by up to +0.020 mV. xtrtol = 2 moved it by +0.010 mV
at -0.47168 V, with the same codes in the nine runs that finished before the set was stopped.
Neither stays within the resolution of agree_residue, so the deck keeps ngspice's trtol of 1.

Shared block runs keyed without the top level
---------------------------------------------

The agreement's block runs are made once a sign-off run and read by the other tt inputs under a
key hashed from what they read. The first key held the three decks' text but not the files that
they include, and the residue deck includes the converter's top level (spice/weytrip.spice).
A planted fault in the top level, such as swapped DAC selects, would then have had the key of the
clean project, and where the clean project's runs were at hand it would have read their fit.
This was found by reading the key before any sign-off run used it.

Fix: the key also hashes every file that a block deck includes. A test changes an included file
and checks that the key changes.
