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
digit_error_fast and digit_error read it.

Reset
-----

rst_n asserts at once and releases through two falling-edge registers, armed[0] and armed[1].
rst_n clears both of them asynchronously, and armed[1] clears every other register of the
sequencer asynchronously. Reset sets cycle to 10, clears the sum, code, valid and digit_error,
and holds amp_a, in_a and hold high with dp and dn low. rst_n reaches no other register, so a
release inside the setup and hold window of a falling edge can at most move the whole sequence by
one cycle. Without the two registers, such a release could reach some bits of the cycle counter
and not others, and a shortened conversion could then be flagged valid.

Counting the first falling edge at which rst_n is high as edge 1, the registers are released as
follows.

============ ==================================== ==========================================
edge         register                             outputs after the edge
============ ==================================== ==========================================
1            armed[0] rises                       reset values
2            armed[1] rises                       reset values
3            cycle 1 of the first conversion      cycle 1 (in_a falls)
12           cycle 10                             code and digit_error of the first
                                                  conversion, valid high for one cycle
============ ==================================== ==========================================

in_a stays high in reset, so bank A samples the input until edge 3, and the first conversion
converts the input sampled there. A release within the setup and hold window of edge 1 moves
these edges one cycle later or leaves them as they are.

Ports
-----

============ ========= ===== ==============================================================
port         direction width description
============ ========= ===== ==============================================================
clk          input     1     1 MHz converter clock, high in phase 1
rst_n        input     1     reset, active low, asserted at once, released at the third
                               falling clk edge after it rises (section Reset)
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
     - false path from rst_n, with the input delay of 20 ns (max) and 0 ns (min) from the rising
       edge kept so that every port is constrained
     - the release is synchronised inside the sequencer, so rst_n may change at any time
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
the folder given with --work) and runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
finish`` with WORK_HOME in the work area and NUM_CORES = 2. It then times the routed design
(6_final.odb with the flow's OpenRCX extraction, 6_final.spef) in one OpenROAD session with
flow/timing.tcl, and checks the routed layout in three ways.

============================ ===================================================================
check                        how it runs
============================ ===================================================================
DRC                          the flow's ``drc`` target with KLAYOUT_DRC_FILE set to the kit's
                             maximal deck (sg13g2_maximal.lydrc), on one thread, beside the two
                             checks below
LVS                          OpenROAD's write_cdl (flow/cdl.tcl) turns 6_final.odb into a CDL
                             netlist over the kit's cell CDL, and the kit's KLayout LVS deck
                             (platforms/ihp-sg13g2/lvs/sg13g2.lvs through its run_lvs.py, with
                             the flow's PYTHON_EXE) compares 6_final.gds with it, in the folder
                             lvs of the work area
gate-level runs              Icarus (iverilog -g2012) compiles the routed 6_final.v with the
                             kit's cell models (libs.ref/sg13g2_stdcell/verilog, sg13g2_udp.v and
                             sg13g2_stdcell.v) under the reset test and under the logic bench
                             with the real-number stage, and runs both, in the folder gate
============================ ===================================================================

The script prints the figures of the rows flow_setup, flow_hold, flow_route, flow_lvs,
flow_gate_logic, flow_gate_code, flow_gate_reset and flow_gate_release, and exits non-zero when
the flow, the timing run, the deck, the LVS run, a compile or a simulation fails, or when any
report or printed figure cannot be read. The same script is the command bench flow in
signoff/weytrip.toml, where it works in $SIGNOFF_DIR.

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
and check_setup must find every port and path constrained, or the run fails. OpenSTA also times
the recovery and removal of the reset that armed[1] spreads, and those slacks count in the setup
and hold figures. The violation count adds the detailed router's DRC violations, the nets that
check_antennas flags, the findings of the maximal deck outside the rules below, and the slew,
capacitance and fanout limit violations that OpenSTA counts.

The script names fifteen rules of the maximal deck one by one (CHIP_RULES in scripts/flow.py),
counts their findings apart and prints each with its reason. The run fails if the report is not
the maximal deck's or lacks one of them. They bound the density of a whole chip or of 800 um
squares of it, which a 139 um block meets only once the chip around it is filled.

=============================================== =====================================================
rule                                            bound, and why the block leaves it to the chip
=============================================== =====================================================
AFil.g/g1                                       Activ density of the whole chip, 35 to 55%
AFil.g2/g3                                      Activ coverage of any 800 um square, 25 to 65%
GFil.g                                          GatPoly density of the whole chip, at least 15%
M1.j/k to M5.j/k                                Metal1 to Metal5 density of the whole chip, 35 to 60%
M1Fil.h/k to M5Fil.h/k                          Metal1 to Metal5 coverage of any 800 um square, with
                                                fill, 25 to 75%
TM1.c/d, TM2.c/d                                TopMetal1 and TopMetal2 density of the whole chip,
                                                25 to 70%
=============================================== =====================================================

The LVS figure counts the pairs of the deck's cross-reference (circuits, pins, devices,
subcircuits and nets) whose status is mismatch, nomatch or skipped. The deck's own verdict in its
log must agree with it, or the run fails. The gate-level figures are those that the two benches
print, read from the simulators' output.

Results
-------

The figures below come from the routed layout with its OpenRCX parasitics, from ``make flow`` on
the sources of this commit. ``signoff sim signoff/weytrip.toml flow --corner tt`` printed the
same figures. Times in ns.

=========================================== ============ ============
figure                                      slow         fast
=========================================== ============ ============
worst setup slack                           0.995        1.530
worst hold slack                            0.375        0.126
selects valid 2 ns after clk falls (slack)  0.995        1.530
dhi and dlo held 1 ns after clk falls       1.136        1.007
(hold slack)
=========================================== ============ ============

The rows read setup_slack_ns = 0.995 (the selects at slow), hold_slack_ns = 0.126 (at fast) and
violations = 0. The counts behind the last are all zero: routing, antenna, the maximal deck
outside the chip rules, maximum slew, maximum capacitance and maximum fanout. The maximal deck
reports one finding of each of the fifteen chip rules and nothing else. The removal of the
internal reset has 0.17 ns of slack at fast, above the hold figure.

==================================== ======= =================================================
figure                               value   source
==================================== ======= =================================================
flow.lvs_mismatches                  0       KLayout LVS of 6_final.gds against its CDL; the
                                             deck's log says "Netlists match"
flow.gate_failures                   0       logic bench on 6_final.v, 10753 conversions
flow.gate_code_misses                0       the same run, 10753 codes checked exactly
flow.gate_reset_unknowns             0       reset test on 6_final.v
flow.gate_release_failures           0       the same run, 41 releases
==================================== ======= =================================================

============================================ ==========================================
quantity                                     value
============================================ ==========================================
standard cells, fillers aside                383
flip-flops                                   34
clock buffers and clock inverters            9 and 34
port buffers and timing repair buffers       19 and 27
cell area                                    4766 um2
die                                          138.9 um x 138.9 um (19288 um2)
core utilization                             45.3%
============================================ ==========================================

One run of ``make flow`` on the 8-core design machine, shared with other work, took 176 s wall
and 219 s CPU (user and system): the flow to its final GDS 111 s, then the timing run, and then
the maximal deck (61 s on one thread) beside LVS (17 s) and the two gate-level runs (about 7 s).
The same script under ``signoff sim`` took 205 s wall and 246 s CPU, of which the flow took
134 s. A run of the same sources with the minimal deck and without LVS and the gate-level runs
took 111 s wall and 128 s CPU.

.. figure:: img/sequencer_layout.png
   :width: 60%

   The routed sequencer, Metal1 to TopMetal2 of build/flow/.../6_final.gds, drawn by ``make
   flow-png`` (scripts/flow_png.py).

Verification
------------

Two testbenches check the RTL, both run by the bench logic of the sign-off configuration, and
the flow bench runs both again on the routed netlist. They share tests/logic/sequencer_reference.sv,
the benches' own reading of the sequencer (the digit of each (dlo, dhi), the weight of each cycle's
digit, floor((raw + 512) / 2) with its clip, the selects of each cycle, the reset values and the
edge at which the first conversion starts). It is written apart from the RTL and shares no
function with it.

The reset test (tests/logic/reset_test.sv) runs in Icarus Verilog. It first holds rst_n low for
three cycles with dhi and dlo unknown and checks that reset alone makes every output known and
sets its reset value. It then releases rst_n 41 times, from 2 ns before a falling clk edge to 2 ns
after it in 100 ps steps, while dhi and dlo take a new random decision 10 ns after every rising
edge (one in eight the illegal (0, 1)). Before each release it asserts rst_n in phase 1 and checks
the reset values 10 ns later, with the clock still high, so assertion must act at once. After
each release it follows 14 falling edges and checks 100 ns after each that

- every output keeps its reset value until the first conversion starts, which must be at the
  third falling edge at or after the release, where a release at the swept edge itself may count
  that edge or the next one as the first,
- amp_a, in_a, hold, dp and dn follow the cycle table, dp and dn with the digit captured at that
  edge,
- valid is high in cycle 10 only, and code and digit_error then equal floor((raw + 512) / 2) and
  the illegal flag of the nine digits captured at edges 2 to 10 of that conversion.

A release with any check failed counts once in logic.release_failures (row logic_release), and
every check with an unknown output counts in logic.reset_unknowns (row logic_reset). In RTL
simulation a release that coincides with the edge falls on one side of it, so the sweep shows
that either side gives a whole conversion. It cannot show a register going metastable, which the
two release registers are there for.

The logic bench (tests/logic/logic_bench.sv) is self-checking and runs in Verilator around the
real-number stage of the model (model/stage.sv), which follows the sequencer's own selects. It
converts a slow ramp of 1024 inputs over the full scale and 512 random inputs under each of seven
threshold settings: ideal, both thresholds moved by +100 mV or -100 mV, moved apart or together
by 100 mV, and two random settings within +/-100 mV. The first conversion after reset converts a
random input held through reset, so 10753 conversions are checked. In cycles 1 to 9 the bench
forces the illegal decision (dlo, dhi) = (0, 1) at random, one decision in eight, wherever the
residue lies within +/-0.2 V, where digit 0 is a correct choice. The bench makes two kinds of
check.

=================== ========================================================================
check               what it compares
=================== ========================================================================
exact code          At each falling edge the bench reads the dhi and dlo that the sequencer
                    sees, and frames the conversions itself by counting falling edges from
                    the release of rst_n. At the edge that starts cycle 10, code must equal
                    floor((raw + 512) / 2), clipped to 0..511, where raw sums the digit of
                    each cycle k with the weight 2^(9-k). Misses count in logic.code_misses
                    (row logic_code).
1 LSB and the rest  Each code within 1 LSB of floor(256 (v/VREF + 1)), digit_error set exactly
                    when an illegal decision was forced in that conversion, dp and dn never
                    together, valid high in cycle 10 only, the selects of each cycle as in the
                    cycle table, every output at its reset value until the first conversion
                    starts, and 10753 conversions checked exactly. Failures count in
                    logic.failures (row logic_bench).
=================== ========================================================================

``signoff sim signoff/weytrip.toml logic --corner tt`` printed releases = 41,
release_failures = 0, reset_unknowns = 0, conversions = 10753, forced_illegal_digits = 7101,
exact_checks = 10753, code_misses = 0 and failures = 0, on the RTL. The flow bench printed the
same counts from the routed netlist (table above). The logic bench takes under 0.1 s in Verilator
and about 6 s in Icarus on the routed netlist. The kit's cell models carry zero delays, and
Icarus ignores their timing checks, so the gate-level runs check the netlist's function and its
reset, not its timing, which the flow's slacks cover.

Planted faults and slips
------------------------

Three planted faults in tests/faults/ aim at the logic rows; ``signoff run`` applies each to a
copy of the project and reruns the logic bench. A configuration holding only the logic bench, its
four rows and these three faults, run with ``signoff run ... --only spec,faults``, gave the
results below.

=========================== =========================================== ======================
fault                       slip                                        caught by
=========================== =========================================== ======================
code_left_out_of_reset      the code register left out of the reset     logic_reset, 15
dac_selects_a_cycle_late    DAC selects one cycle late, while the RSD   logic_bench, 15184
                            sum still counts the first digit
rounding_offset             513 in place of 512 in the rounding         logic_code, 5171
=========================== =========================================== ======================

With rounding_offset logic.failures stays at 0, so the 1 LSB check alone passes it, and the
reset test's exact check of each first conversion also fails it (24 of 41 releases). The slips
below were run by hand, each in a copy of rtl/sequencer.sv at /tmp/slip/sequencer.sv with the
logic bench built from it:

.. code-block:: sh

   verilator --binary --timing --build-jobs 1 --Mdir /tmp/slip --top-module logic_bench \
       -o Vlogic_bench tests/logic/sequencer_reference.sv tests/logic/logic_bench.sv \
       model/stage.sv /tmp/slip/sequencer.sv && /tmp/slip/Vlogic_bench

=============================================================== ================ ===========
slip in /tmp/slip/sequencer.sv                                  code_misses      failures
=============================================================== ================ ===========
d9 left out of the sum (``next >= 4'd2 && next < LAST``)        2814             0
code taken from the running sum (``result(sum)``)               2814             0
513 in place of 512 (as rounding_offset)                        5171             0
=============================================================== ================ ===========

The new gate-level and LVS figures were each made to fail once on a slip in a copy of the routed
netlist or GDS of ``make flow`` (build/flow/results/ihp-sg13g2/sequencer/base). The netlist slips
were edited with sed into /tmp/gate/6_final.v and run as the flow bench runs them:

.. code-block:: sh

   M=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
   iverilog -g2012 -o /tmp/gate/reset_test $M/sg13g2_udp.v $M/sg13g2_stdcell.v /tmp/gate/6_final.v \
       tests/logic/sequencer_reference.sv tests/logic/reset_test.sv && vvp -n /tmp/gate/reset_test
   iverilog -g2012 -o /tmp/gate/logic_bench $M/sg13g2_udp.v $M/sg13g2_stdcell.v /tmp/gate/6_final.v \
       tests/logic/sequencer_reference.sv tests/logic/logic_bench.sv model/stage.sv \
       && vvp -n /tmp/gate/logic_bench

======================================================= ========= ========= ========= =========
slip in /tmp/gate/6_final.v                             release   reset     failures  code
                                                        failures  unknowns            misses
======================================================= ========= ========= ========= =========
none                                                    0         0         0         0
armed[1] takes 1'b1 on D, one release register          41        0         129501    10695
code[3] register's RESET_B tied to 1'b1                 26        15        5         0
code[0] register's D tied to 1'b0                       20        0         0         5264
======================================================= ========= ========= ========= =========

The LVS slips ran the kit's deck as the flow bench does, on build/flow/lvs/sequencer.cdl or on a
copy of it, and read the database with lvs_mismatches of scripts/flow.py:

.. code-block:: sh

   $PYTHON_EXE $FLOW_HOME/platforms/ihp-sg13g2/lvs/run_lvs.py --layout=GDS --netlist=CDL \
       --topcell=sequencer --run_dir=/tmp/lvs
   python3 -c 'import runpy, pathlib; flow = runpy.run_path("scripts/flow.py");
       print(flow["lvs_mismatches"](pathlib.Path("/tmp/lvs/6_final.lvsdb")))'

======================================================================= ============= ========
slip                                                                    deck's log    figure
======================================================================= ============= ========
none                                                                    match         0
the A and B_N pins of instance _290_ (sg13g2_nor2b_1) swapped in the    don't match   10
CDL
the first Metal2 shape of the top cell, (79.58, 68.36) to (79.78,       don't match   9
70.24) um, erased from the GDS with KLayout's Python module
======================================================================= ============= ========

Limits of these figures
-----------------------

The kit's standard cell Liberty exists at 1.08 V and 125 C and at 1.32 V and -40 C, so the
flow's slow corner is hotter and its fast corner colder than the converter's slow (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, 85 C) corners. No Liberty was characterised at the converter's own
corners. Both corners share the nominal OpenRCX extraction, with no separate minimum and
maximum RC. The pins lie where the flow's pin placer put them, since the flow is given no pin
order or sides.

The gate-level runs use cell models without delays, and Icarus does not model a register that
goes metastable, so no simulation shows the synchroniser at work on a release inside the window.
LVS compares the routed GDS with the netlist that the same database writes; that netlist is
checked against the RTL only by the gate-level runs. Not run: an equivalence check of the final
netlist against the RTL. The convert bench co-simulates the RTL with its selects about 2 ns after
clk falls, which the selects' window above bounds.
