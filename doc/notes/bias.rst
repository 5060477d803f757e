Bias design notes
=================

vtop spread with an rhigh resistor
----------------------------------

The first vtop generator set its level with an rhigh resistor. An operating-point run of the bias
block alone gave 0.259 V at tt, 0.355 V at slow and 0.189 V at fast.

Cause: rhigh has a temperature coefficient of -2300 ppm/K and its wcs sheet resistance is 25%
above typical, so at slow the drop across it rises by over 40%.

Fix: R1 is rppd (+170 ppm/K, 10% corner spread), lengthened to 180 um for the same 2 uA. The same
run then gave 0.204, 0.211 and 0.198 V.

PMOS sources left too little room for the cascode
-------------------------------------------------

With M8 at 1u / 4u the PMOS sources sat at 0.22 V (tt), 0.19 V (slow) and 0.24 V (fast) of
source-drain voltage, in the same operating-point run.

Cause: the narrow device of the vbpc composite diode was too weak, so it dropped more than the
0.12 to 0.15 V that the output stack can give the source at the upper swing end.

Fix: M8 widened to 2.5u. The sources now keep 0.12 to 0.15 V, and at slow the gain bench reads
0.115 V across the source and 0.172 V across the cascode with outp at 0.79 V.

Sources took the cascode's room once the PMOS units were widened
----------------------------------------------------------------

With the PMOS source and cascode units four times as wide and M8 still 2.5u / 4u, the gain bench
at 1.08 V and 85 C read 0.196 to 0.202 V across the OTA's PMOS source and 0.077 to 0.080 V across
its cascode with outp at the top of the range, over ss, tt and ff (runs outside signoff on variant
netlists, OTA design notes).

Cause: the wider cascode replica M9 needs less source-gate voltage, so the same drop across M8
leaves the source with more of the stack than it needs in weak inversion.

Fix: M8 widened to 5u. The source now keeps 0.145 to 0.148 V and the cascode 0.139 to 0.142 V at
1.08 V and 85 C, and 0.105 to 0.147 V and 0.182 to 0.255 V at the sign-off corners. The source
unit later went back to twice its first width, with the same M8 and the same split (OTA design
notes).

Time step collapsed at ibias once the sinks were 4u long
--------------------------------------------------------

With the sink unit at l=4u and the block's own sinks M7, M11 and M23 on ibias, runs stopped with
"Timestep too small ... trouble with node ibias": one mismatch sample of the trip rows at slow in
its transient operating point, and the start-up bench at ss, bcs passives, 1.08 V, -40 C
(``make crossings``). With 1 pF on ibias in the start-up bench, as the other benches have, the
same bench stopped at tt instead, 3 ns after a clk edge at 22 us. Each stop moved or vanished with
the pin capacitance (0.5, 1 or 2 pF), the step limit or the solver's truncation tolerance, and
none came with a visible kick on ibias (the waveforms before the stop are flat to 10 uV).

Cause: numerical, at ibias, the high-gain node of the cascoded input diode (M1 under M3), where
the three long sinks M7, M11 and M23 added 40 um2 of gate beside M1's. Raising the transient
iteration limit from 10 to 40 left every stop where it was, while a tighter truncation tolerance
(trtol = 3) let three of them run through at 40% more time a run.

Fix: M7, M11 and M23 take their gates from vbn, behind R2 and C5, like the OTA sinks, so ibias
carries only M1, the start-up device M0 and the cascode M3. The DC levels do not change, since no
current flows in R2. The start-up bench keeps its bare current source on ibias. With the 1 pF pin
of the other benches it stopped again at one crossing in sixteen (tt, 1.32 V, -40 C), with
vntol = 1e-7 as well at two of nineteen, with the cmfb-side switches 0.18u long at slow, and with
method=trap at four of nineteen, while with the bare source every one of the nineteen runs at the
16 crossings of the crossings document and at tt, slow and fast ran through (``signoff sim
mk/crossings.toml startup --corner ...``). The trip sample at slow also ran through with 10 ns
operating-point steps on this drawing of the bias block.
