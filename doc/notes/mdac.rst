MDAC design notes
=================

Settle figure read as not printed in mV
---------------------------------------

The first settle bench printed settle.error_mv = 0.001 at tt, and signoff refused it as a figure
that seems to lack its unit's prefix.

Cause: two things. The residue is within 1 mV of its final value about 150 ns into the amplify
phase, so at 400 ns the error is a few microvolts or less and the figure in mV is 0.006 at most.
The figure was also the difference of two measures, and ngspice keeps seven digits of a measure,
so the 0.001 mV was the rounding step of a 0.4 V value rather than the error.

Fix: the error is measured on the difference vector (residue minus its value at 5 us), which keeps
the full precision, and the bench also prints error_uv and the time to within 1 mV. The figure is
truly in mV, so the configuration must list error_mv in the settle bench's as_printed.

Settle step short of full scale
-------------------------------

The first settle bench stepped to a residue of 0.4 V (input 0.45 V, d = +1).

Cause: the largest residue that the converter makes is 2 (0.5 V) - 0.5 V = 0.5 V, at a full-scale
input. The error of a smaller step is not the worst case.

Fix: the input is 0.5 V differential. The residue then steps from 0 to 0.499 V, the end of the
OTA's output range.

Operating point of the settle bench failed
------------------------------------------

With the full-scale input and the selects driven through 1 kOhm, the settle bench stopped at the
operating point at tt (gmin stepping, source stepping and the transient fallback all failed).

Cause: the run started in phase 1, where the in_a latch holds with its input pass gate off, so it
is bistable at DC, and bank B floats with no DC path on either plate. Whether Newton found a
solution depended on small changes of the deck.

Fix: as in the convert bench, every source ramps up from zero over 1 us and the transient starts
from zero (uic). The clock stays high through the ramp, so the latches and the bias block start
in phase 1.

Time step stopped as lat rose
-----------------------------

A settle run outside CI at ff, 1.08 V, 85 C stopped at 3.004 us with a timestep too small at node
vrefp, as lat rose. With 1 pF added on each reference, the clkgen bench stopped in the same way at
slow (node ibias), and with 1 pF on ibias as well, the settle bench stopped at fast (node vrefp,
4.003 us).

Cause: numerical, at the comparator decision. Each stop came as lat rose, and any small change of
the deck (half the time step, trtol = 1, rshunt, or a capacitor on the node) let the same run pass,
so a capacitor on the named node only moved the problem.

Fix: the settle bench limits its step to 2 ns, as the convert bench does (it was 10 ns), at a cost
of 15 s a run. The benches keep 1 pF of pin and wire capacitance on vrefp, vrefn and ibias. Every
run at the three corners and at the crossings listed in the documents then completed, and their
figures were taken again with the final decks.
