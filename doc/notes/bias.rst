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
