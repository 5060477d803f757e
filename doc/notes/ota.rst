OTA design notes
================

Plain folded cascode short of gain
----------------------------------

The first OTA had its NMOS cascode gates on vbnc. An open-loop dc sweep at tt, with an ideal
common-mode loop setting the operating point, gave 51.8 dB at midscale, against 60 dB at the
swing ends.

Cause: sg13_lv_nmos has a gm ro of 17 to 36 at 0.2 V of Vds for L from 0.5u to 4u (a dc sweep of
gm and gds at tt), so a longer channel does not rescue the NMOS side of each output. The same
sweep gives 50 to 1000 for sg13_lv_pmos.

Fix: each NMOS cascode is boosted by a PMOS-input amplifier that holds its folding node at
fold_reference. The same dc sweep then gave 67 to 70 dB at every corner, and the gain bench gives
66.4 dB at tt.

Common-mode operating point collapsed in the stability bench
------------------------------------------------------------

The first operating point of the ac benches put both outputs at 3 mV and cmfb at -12.9 V.

Cause: the ideal dc loop that replaces the switched-capacitor feedback for the operating point had
no limit. Source stepping passed through a state where it drove cmfb far below ground, the share
switches on cmfb turned on from their source side, and vbn followed.

Fix: the ideal loop is limited to 0.3 V about vbn with a tanh and reaches cmfb through a 1 MH
inductor, so it sets the dc level only.

Hold margin at the limit at slow
--------------------------------

With 40 fF of comparator on each output and no compensation, stability.diff_pm_deg was 60.3 deg at
slow (hold, crossover 70 MHz).

Cause: in the hold configuration the OTA drives only the comparators and its feedback caps, so the
crossover approaches the folding and cascode-source poles.

Fix: 0.2 pF on each output (C7, C8). The hold margin at slow rose to 68.1 deg and the amplify
crossover at tt fell from 6.2 to 5.6 MHz.

Loop phase wrapped by the dc inductors
--------------------------------------

The first stability sweep started at 100 Hz and reported a common-mode margin of -273 deg in the
hold configuration.

Cause: below a few kilohertz the 1 MH inductors of the dc loops resonate with the circuit's caps,
and the continuous phase carried an extra turn from that region to the crossover.

Fix: the sweep starts at 10 kHz, where the inductors are open and the phase starts near zero.

Operating point failed at ss, 1.32 V, -40 C
-------------------------------------------

A run of the stability deck outside CI at ss, 1.32 V, -40 C stopped with gmin and source stepping
both failed.

Cause: convergence only. With starting guesses the same circuit solved and gave 72.6 and 78.6 deg.

Fix: .nodeset guesses for the bias levels and outputs of the three copies, scaled with vdd.

Start-up judged on switching kicks
----------------------------------

The first start-up bench took the last instant at which each net was outside 2% of its mean over
the final cycle and reported 19.5 us at tt.

Cause: the nets were settled, but each clock edge kicks them by more than 2% for a few tens of
nanoseconds (vtop -5.6% when the summing nodes are reset, vtail +2.2% on lat, the output common
mode -3% when the refresh caps are shared). These kicks repeat every cycle.

Fix: each net is sampled at the end of both phases and compared with its own final value in that
phase. The bench then gives 1.49 us at every corner.

Timestep too small on the clock input
-------------------------------------

The first start-up run stopped at 12 us with a timestep too small at node clk.

Cause: the 500 ohm source resistor drove the clock generator input with no capacitance on the node.

Fix: 10 fF on clk in the bench, a small share of a real input pad and wire.

Gain short at the upper swing end at ff, 1.08 V, 85 C
------------------------------------------------------

The gain bench at the crossing ff, 1.08 V, 85 C (``signoff sim mk/crossings.toml gain --corner
ff_1.08_85``) gave gain.min_gain_db = 56.85 dB at the upper end of the staircase and 62.05 dB at
the lower end, with 0.148 V across the PMOS source and 0.089 V across the PMOS cascode of outp.

Cause: the upper end is the first level of the staircase, and the bench read it after four idle
cycles, while the output common mode was still settling from power-up. It stood at 0.594 V
against 0.559 V once settled, so outp was at 0.843 V and the PMOS stack had only 0.237 V. A DC
sweep of one PMOS stack on the bias block at this crossing gave 6.0 MOhm of output resistance
with the present split of the stack and at most 6.1 MOhm with an even split, so the split is not
what limits the gain there.

Two design changes were tried before the cause was found, both on the schematic. Widening M8 of
the bias block from 2.5u to 3.5u evened the split (0.124 V and 0.111 V) but gave 56.09 dB at the
crossing and 63.40 dB at tt, because at 85 C the source device needs about 0.15 V itself. It was
dropped. Doubling the refresh caps C3 and C4 to 0.2 pF made the common mode settle before the
first level (61.48 dB at the crossing) at a cost of 1.5 to 3.8 degrees of common-mode margin. It
was not kept either, because the circuit was not at fault.

Fix: the gain bench runs ten idle cycles before its staircase. The design is unchanged, and the
bench now gives 62.02 dB at the upper end and 62.06 dB at the lower end at the crossing, and at
least 61.6 dB at 1.08 V and 85 C for every process (the row gain_low_supply then held the ff case). That is still short of
the 66 dB that the plan budgets at the swing ends, because at 85 C and 1.08 V the PMOS stack keeps
about 0.12 V across its cascode.

Gain short over the last 20 mV of the range at 1.08 V and 85 C
---------------------------------------------------------------

Once the gain bench read levels 10 mV apart at each end of its staircase, with the gain taken at
the end itself from the three outermost levels, the least gain at 1.08 V and 85 C was 57.5 dB at
fast, 58.8 dB at tt and 59.4 dB at slow (``signoff sim signoff/weytrip.toml gain --corner
tt,slow,fast --at vdd=1.08 --at temp=85``, schematic). The 0.1 V secant that the bench read before
gave 61.7 dB at fast. The row gain_hot_low_supply now holds these three cases.

Cause: at 1.08 V the four devices of an output's two stacks share 0.58 V at the ends of the swing,
and at 85 C each needs about 0.14 V before its gm/gds collapses (PSP's saturation voltage there is
0.13 to 0.14 V, and 0.125 V even deep in weak inversion). At fast, with outp at 0.82 V, the PMOS
cascode had 0.111 V against a saturation voltage of 0.140 V and a gm/gds of 12, and the NMOS
cascode of the low output had 0.128 V. The common-mode loop made it worse by holding the phase-2
output common mode 29 mV above vdda/2 at fast and 85 C. About 16 mV of that came from the sinks.
They were 4u long against the bias block's 2u unit, so their ratio to it moved with process and
temperature (cmfb - vbn ranged from -17 mV at ss, -40 C to +16 mV at ff, 85 C), and the tail
carried 7% more than its units at its 0.5 V drop. About 10 to 12 mV came from the charge that the
0.5u / 0.3u switches on the cmfb side put onto cmfb and the 0.1 pF refresh caps.

The runs below were made outside signoff on variant netlists of the OTA and bias block, with
benches/gain.sp and the kit's corner sections of each crossing. They give the least gain at ss,
tt and ff, all at 1.08 V and 85 C.

==== ============================================================= ================ ==========
row  change                                                        least gain (dB)  cm (mV)
==== ============================================================= ================ ==========
1    PMOS source and cascode units four times wider (20 and 16 um  63.8, 64.4, 64.6 +10 to +18
     per uA), bias M8 5u so that the stack splits evenly
2    row 1, with the NMOS sink unit at l=4u and 2u fingers in the  62.7, 63.6, 64.2 +0 to +5
     bias block too, the tail at 11.5 units and the cmfb-side
     switches at 0.3u / 0.13u
3    row 2, with sink units twice as wide and bias M15 1u, so the  62.6, 63.1, 63.3 +0 to +5
     folding level is 60 mV lower
4    row 2, with 4 uA in place of 6 uA in the output branches and  65.7, 66.6, 67.2 +0 to +4
     10 uA in the sinks
5    row 4, with the PMOS source unit back to 10 um per uA         65.2, 66.1, 66.6 +1 to +5
==== ============================================================= ================ ==========

The common-mode column is the phase-2 output common mode less vdda/2 at midscale. The lower
folding level left the sinks at 0.135 V at 85 C and 0.089 V at ss, -40 C, out of saturation, and
cost 6 dB at ss, -40 C, so M15 stayed 0.5u. Output branches of 3 uA gave 0.8 dB more and boost
devices 4u long 0.7 dB more. Neither was taken, since the first slows the slewing of a full-scale
residue further and the second slows the boost loops, for a margin that is already 5 dB.

Fix: row 5 of the table. The PMOS cascode unit is 16 um per uA and the source unit 10 um
per uA, so both run in weak inversion, and M8 of the bias block (5u / 4u) splits the upper stack
evenly. The output branches carry 4 uA and the sinks 10 uA, six units fixed and four under cmfb.
The bias block's sink unit is the OTA's (2u fingers at l=4u), the tail is 11.5 units, and the four
cmfb-side switches are 0.3u / 0.13u. The phase-2 output common mode now sits within 7 mV of vdda/2 at
1.08 V and within 11 mV at 1.32 V. These switches pass only cmfb and vbn, 0.2 to 0.4 V, so the dead band
that set L = 0.3u elsewhere does not apply to them.

Mirror ratio moved by the finger width
--------------------------------------

In one of the runs above, M4 was given 16.5u in 16 fingers where the unit has 2u fingers, to add
3% of sink current. At ss, -40 C its current at vbn fell from 8.04 to 7.21 uA instead of rising.

Cause: the kit's model has a strong narrow-width effect, so 1.03 um fingers carry less current
per micron than 2 um fingers at the same gate voltage.

Fix: every mirrored device takes its unit's finger width and length and differs only in its
number of fingers. The tail's correction is half a unit (23 fingers in place of 24) for the same
reason.
