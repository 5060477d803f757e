Sequencer
=========

The sequencer is the converter's digital control. It counts the ten clock cycles of a
conversion, drives the bank and DAC selects of the mdac, sums the nine stage digits in
redundant signed digit (RSD) form and presents the 9-bit code with a strobe. It is written in
SystemVerilog (rtl/sequencer.sv, module sequencer), registers every output on the falling edge
of clk, and is laid out through the kit's stock OpenROAD flow on sg13g2_stdcell.

Operation
---------

The register cycle holds the cycle whose amplify phase starts at the current falling edge. It
counts 1 to 10 and wraps to 1. At each falling edge the sequencer captures dhi and dlo, which
the comparators decided at the rising edge before, and sets the selects for the phase 2 that
begins.

================ ======= ====== ====== ============================
cycle            amp_a   in_a   hold   dp, dn
================ ======= ====== ====== ============================
1                1       0      1      0, 0
2, 4, 6, 8       1       0      0      digit of the previous cycle
3, 5, 7, 9       0       0      0      digit of the previous cycle
10               1       1      1      0, 0
================ ======= ====== ====== ============================

In cycle 1 bank A holds the sampled input with both capacitors fed back, and in cycle 2 it
amplifies its own held charge. Banks A and B then take turns. in_a in cycle 10 makes bank A
sample the input in the phase 1 that follows, the first of the next conversion.

The digits are read as follows:

========== ========== ===========================================
dlo        dhi        digit
========== ========== ===========================================
1          1          +1 (dp asserted)
1          0          0
0          0          -1 (dn asserted)
0          1          illegal, counted as 0 and flagged
========== ========== ===========================================

The digit dk decided in cycle k carries the weight 2^(9-k), so the sum over the nine digits is
raw = sum of dk 2^(9-k). At the falling edge that starts cycle 10 the code register takes

    code = floor((raw + 512) / 2), clipped to 0..511

and valid is high for that one cycle. The sum is cleared as cycle 1 starts.

digit_error is set with each code when any of that conversion's nine digits was the illegal
(dlo, dhi) = (0, 1). A working comparator pair never gives it, because it needs the hi
comparator to trip below the lo one. The flag is meant for production test, and the rows
digit_error_tt and digit_error read it.

rst_n is a synchronous reset, sampled on the falling edge. It sets cycle to 10, clears the sum,
code, valid and digit_error, and holds amp_a, in_a and hold high with dp and dn low. The first
falling edge after rst_n is released starts cycle 1 of the first conversion.

Ports
-----

============ ========= ===== ==============================================================
port         direction width description
============ ========= ===== ==============================================================
clk          input     1     1 MHz converter clock, high in phase 1
rst_n        input     1     synchronous reset, active low
dhi, dlo     input     1     comparator decisions, valid from 10 ns after clk rises
amp_a        output    1     bank A amplifies (1) or bank B does (0) in the next phase 2
in_a         output    1     bank A samples the input in the next phase 1
hold         output    1     the next phase 2 holds the input with both caps fed back
dp, dn       output    1     stage digit for the DAC, +1 for dp and -1 for dn
code         output    9     conversion result
valid        output    1     high for one cycle when code is updated
digit_error  output    1     the conversion read the illegal digit (0, 1)
============ ========= ===== ==============================================================

Clock plan
----------

flow/sequencer.sdc carries the clock plan. Every port budget counts from the clk port, so the
insertion delay of the clock tree lies inside each budget.

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - constraint
     - SDC
     - reason
   * - clock
     - clk, period 1000 ns, rising at 0 and falling at 500 ns, uncertainty 0.05 ns
     - 1 MHz, phase 1 while clk is high
   * - selects valid
     - output delay 998 ns (max) and 0 ns (min) from the falling edge on amp_a, in_a, hold,
       dp and dn
     - the clock generator raises p2 and p2e 4 ns after clk falls at the earliest
   * - comparator setup
     - input delay 10 ns (max) from the rising edge on dhi and dlo
     - the comparators decide on the rising edge
   * - comparator hold
     - input delay 1 ns (min) from the falling edge on dhi and dlo
     - lat falls at least 1 ns after clk and resets the comparators
   * - reset
     - input delay 20 ns (max) and 0 ns (min) from the rising edge on rst_n
     - synchronous reset, captured half a period later
   * - status outputs
     - output delay 20 ns (max) and 0 ns (min) from the rising edge on code, valid and
       digit_error
     - read by logic on the rising edge after the update
   * - drive
     - 0.2 ns input transition on every input
     -
   * - load
     - 20 fF on every output
     - the mdac's select latches
   * - derate
     - 0.95 early and 1.05 late on cells and nets
     -

Flow
----

``make flow`` runs ``python3 scripts/flow.py``. The script clears its work area (build/flow, or
the folder given with --work), runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
finish`` and then the flow's ``drc`` target with WORK_HOME in the work area and NUM_CORES = 2,
and then times the routed design (6_final.odb with the flow's OpenRCX extraction, 6_final.spef)
in one OpenROAD session with flow/timing.tcl. It prints the three figures of the rows
flow_setup, flow_hold and flow_route, and exits non-zero when the flow, the timing run or any
read fails. The same script is the command bench flow in signoff/weytrip.toml, where it works
in $SIGNOFF_DIR.

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - setting
     - value
     - reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - reads the SystemVerilog as written
   * - CORNERS
     - slow fast
     - the flow repairs one corner unless given both
   * - SLOW_LIB_FILES
     - sg13g2_stdcell_slow_1p08V_125C.lib
     -
   * - FAST_LIB_FILES
     - sg13g2_stdcell_fast_1p32V_m40C.lib
     -
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - margin over the derated hold checks
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40%, 0.6
     -
   * - CTS_CLUSTER_SIZE
     - 8
     - the Liberty fanout limit of 8 binds the clock tree too
   * - CTS_BUF_DISTANCE
     - 100 um
     -
   * - MAKE_TRACKS
     - flow/tracks.tcl, 0.48 um in x and 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cell grid
   * - FASTROUTE_TCL
     - flow/fastroute.tcl, layer adjustment 0.3
     -
   * - OR_SEED
     - 1
     - fixed seed of the detailed router
   * - FILL_CELLS
     - sg13g2_fill_1 sg13g2_fill_2
     - no decap cells
   * - PRE_DETAIL_ROUTE_TCL
     - flow/fillers.tcl
     - the fillers are placed before detailed routing

The final timing reads the committed SDC and applies the 5% derate again, so the figures carry it
whatever the SDC holds. One OpenRCX extraction with the platform's rules serves both corners,
and check_setup must find every port and path constrained, or the run fails. The violation
count adds the detailed router's DRC violations, the nets that check_antennas flags, the
findings of the flow's KLayout deck (sg13g2_minimal) and the slew, capacitance and fanout limit
violations that OpenSTA counts.

The deck's density rules (AFil.g, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d
and TM2.c/d) are left out of the count and printed apart. They bound the density of a whole
chip or of 800 um tiles, which a 139 um block meets only once the chip around it is filled.

Results
-------

The figures below come from the routed layout with its OpenRCX parasitics, from ``make flow`` on
the sources of this commit. ``signoff sim signoff/weytrip.toml flow`` printed the same three
figures. Six runs, one of them in signoff's work area, gave identical databases from 1_synth to
6_1_fill by the sha1 that the flow prints for each stage, so the flow repeats itself at
NUM_CORES = 2. Times in ns.

=========================================== ============ ============
figure                                      slow         fast
=========================================== ============ ============
worst setup slack                           1.039        1.548
worst hold slack                            0.367        0.124
selects valid 2 ns after clk falls (slack)  1.039        1.548
dhi and dlo held 1 ns after clk falls       1.075        0.983
(hold slack)
=========================================== ============ ============

The rows read setup_slack_ns = 1.039 (the selects at slow, which reach their ports 0.91 ns
after clk falls), hold_slack_ns = 0.124 (a register to register path at fast) and
violations = 0. The counts behind the last are all zero: routing, antenna, the KLayout deck,
maximum slew, maximum capacitance and maximum fanout. The deck reports 15 findings of its
density rules, which are left out as described above.

============================================ ==========================================
quantity                                     value
============================================ ==========================================
standard cells, fillers aside                409
flip-flops                                   32
clock buffers and clock inverters            9 and 32
port buffers and timing repair buffers       39
cell area                                    4906 um2
die                                          138.9 um x 138.9 um (19300 um2)
core utilization                             46.6%
run time of ``make flow``                    97 s wall, 113 s CPU (user and system)
============================================ ==========================================

The run time is that of one run on the 8-core design machine with NUM_CORES = 2, in which
detailed routing took 47 s. Five other runs of the script took 101 to 104 s wall.

.. figure:: img/sequencer_layout.png
   :width: 60%

   The routed sequencer, Metal1 to TopMetal2 of build/flow/.../6_final.gds, drawn by ``make
   flow-png`` (scripts/flow_png.py).

Verification
------------

Two testbenches check the RTL, both run by the bench logic of the sign-off configuration.

The reset test (tests/logic/reset_test.sv) runs in Icarus Verilog. It holds rst_n low for three
cycles with dhi and dlo unknown and counts every output that is still unknown after reset, then
runs 24 cycles with reset released. It prints logic.reset_unknowns (row logic_reset).

The logic bench (tests/logic/logic_bench.sv) is self-checking and runs in Verilator around the
real-number stage of the model (model/stage.sv), which follows the sequencer's own selects. It
converts a slow ramp of 1024 inputs over the full scale and 512 random inputs under each of seven
threshold settings: ideal, both thresholds moved by +100 mV or -100 mV, moved apart or together
by 100 mV, and two random settings within +/-100 mV. In cycles 1 to 9 the bench forces the illegal
decision (dlo, dhi) = (0, 1) at random, one decision in eight, wherever the residue lies within
+/-0.2 V, where digit 0 is a correct choice. Each conversion is checked against its ideal code
floor(256 (v/VREF + 1)) within 1 LSB and against digit_error, which must be set exactly when an
illegal decision was forced during that conversion. dp and dn asserted together also count as a
failure. The bench prints logic.failures, the number of failed checks (row logic_bench), over
10752 conversions.

The planted fault dac_selects_a_cycle_late (tests/faults/) starts the DAC selects one cycle late,
so the first amplify phase runs without its reference step while the RSD sum still counts its
digit. The logic bench catches it; with it, most conversions fail their check.

Limits of these figures
-----------------------

The kit's standard cell Liberty exists at 1.08 V and 125 C and at 1.32 V and -40 C, so the
flow's slow corner is hotter and its fast corner colder than the converter's slow (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, 85 C) corners. No Liberty was characterised at the converter's own
corners. Both corners share the nominal OpenRCX extraction, with no separate minimum and
maximum RC. The pins lie where the flow's pin placer put them, since the flow is given no pin
order or sides.

Not run: LVS of the routed sequencer (the flow's ``make lvs`` fails as installed), an
equivalence check of the final netlist against the RTL, and a simulation of the routed netlist.
The convert bench co-simulates the RTL with its selects about 2 ns after clk falls, which the
selects' window above bounds.
