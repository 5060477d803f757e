Clock generator design notes
============================

Phase loads lumped in the clock order bench
-------------------------------------------

The first clkgen bench loaded lat, p1, p1b, p2 and p2b with fixed capacitors (110 fF and 60 fF)
and only the mdac as a real block, and gave clkgen.margin_ns of 1.019 ns at tt, 1.643 ns at slow
and 0.681 ns at fast.

Cause: a fixed capacitor is not the load that the comparators and the OTA present. Their gate
capacitance changes with bias through each edge, and the fixed values were estimates.

Fix: the bench wires the mdac, OTA, comparator pair and bias block as in the top level, with the
top level's wire loads. The margins fell to 0.846, 1.401 and 0.555 ns, and the least is 0.339 ns
at ff, 1.32 V, -40 C.

Supply read in phase 2
----------------------

After the bench gained its power-up ramp, the first run at tt printed clkgen.margin_ns = -88.57 ns
with every threshold near zero.

Cause: the bench read the supply level from clk at 2.9 us, which lies in phase 2 once the
schedule had moved by 1 us.

Fix: the supply is read at 2.2 us, in phase 1.
