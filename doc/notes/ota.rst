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
least 61.6 dB at 1.08 V and 85 C for every process (the row gain_low_supply holds the ff case). That is still short of
the 66 dB that the plan budgets at the swing ends, because at 85 C and 1.08 V the PMOS stack keeps
about 0.12 V across its cascode.
