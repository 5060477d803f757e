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
