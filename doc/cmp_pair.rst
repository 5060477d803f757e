Comparator pair
===============

cmp_pair holds the two threshold comparators of the 1.5-bit stage. The upper one (hi) trips at
+VREF/4 = +125 mV of differential input and drives dhi, the lower one (lo) trips at -125 mV and
drives dlo. Each follows the published 3.3 V circuit ("A CMOS Dynamic Comparator for Pipelined
ADCs with Improved Speed/Power Ratio", Liu Ke and Yang Haigang, Chinese Journal of
Semiconductors, 2008, section 4 "Proposed comparator"). An input pair and a reference pair, each
on a switched current source, feed a cross-coupled latch with PMOS reset accelerators, and two
inverters buffer the latch nodes. The threshold is built into the reference pair, so the stage
has no ladder, and the comparators draw current only while they decide.

Operation
---------

lat is high during phase 1 and low during phase 2. Both comparators share lat, p1 and vtail, and
their local buffers make latd (lat delayed) and p1d (p1 held past its falling edge).

When clk falls, p1 and then lat fall. The tail switches M15 and M16 open, latd falls, and M9 to
M14 pull the latch outputs and nodes A and B to vdda. The input gates are still held at vrefp by
M21 to M24, and they are released when p1d falls, 5.0 ns after p1 at tt, 6.2 ns at slow and 4.5 ns
at fast (7.0, 9.0 and 6.0 ns after clk). This is after the latch reset has kicked the gates and
at least 1.9 ns before p2 starts to move the OTA outputs (9.6, 13.0 and 7.9 ns after clk). These
times come from the clkgen bench, which drives the extracted pair from the clock generator (see
the clock generator document). From then on C1 and C2 carry the change of the OTA outputs onto the
floating gates, 0.85 of it at slow. A common mode that is already there during the reset is stored
on C1 and C2 and never reaches the pairs, but a common-mode change after the release does (see
Input common mode below).

When clk rises, lat rises and the tail switches close. latd follows late (M31 is a weak
pull-down), so A and B are held at vdda while the tail currents start and both pairs begin in
saturation, as the accelerators M13 and M14 do in the published circuit. The outputs switch
1.47 to 2.16 ns after lat rises, and once one latch node has fallen the current stops. The
decision is held for the rest of phase 1 and is captured by the sequencer at the falling clk
edge. p1 rises about 80 ns after lat and resets the input gates to vrefp for the next cycle.

The reference pair of hi has refn on M3 (node A) and refp on M4 (node B), and lo has them swapped.
With the OTA outputs equal, the reference pair steers I6 to one side, and the comparator flips
when the input pair's imbalance outweighs it. The trip points are therefore set by W6/W5, the
input pair's inversion level and the coupling ratio. At 1.2 V the input pair sits in moderate
inversion, so the trip grows with absolute temperature unless I6/I5 falls with it. M5 is drawn
at L = 0.7u against the 1u of the vtail diode in the bias block, so I5 rises against I6 as the
temperature rises. W3 still moves the trips, by about 5 mV per um, which shows that the
reference pair is not fully steered while the latch decides. Both were sized by the ratio sweep
below.

Ports
-----

====== ========= ==========================================================================
port   direction description
====== ========= ==========================================================================
vdda   supply    1.08 to 1.32 V
vss    supply    ground
inp    input     positive OTA output, coupled through C1 of each comparator
inn    input     negative OTA output, coupled through C2
refp   input     vrefp, VCM + 0.25 V, also the reset level of the input gates
refn   input     vrefn, VCM - 0.25 V
lat    input     latch clock from the clock generator, high in phase 1
p1     input     phase 1, resets the input gates
p1b    input     complement of p1, not connected inside (the local buffer makes p1db)
vtail  input     tail gate level from the bias block (diode of 2 uA in W = 2u, L = 1u)
dhi    output    1 when the input is above +125 mV, valid 2.2 ns after lat rises at slow
dlo    output    1 when the input is above -125 mV
====== ========= ==========================================================================

Devices
-------

The two comparators are identical except for the reference pair's gates. Names carry _hi or _lo.

============= ======== ============== ==== ==================================================
device        type     W / L          ng   purpose
============= ======== ============== ==== ==================================================
M1, M2        nmos     8u / 1u        2    input pair
M3, M4        nmos     4u / 1u        1    reference pair
M5            nmos     21u / 0.7u     4    input tail
M6            nmos     14.5u / 2u     2    reference tail
M15           nmos     4u / 0.13u     1    input tail switch on lat
M16           nmos     3u / 0.13u     1    reference tail switch on lat
M7, M8        nmos     3u / 0.4u      1    latch
M10, M11      pmos     1u / 0.13u     1    latch
M9, M12       pmos     0.5u / 0.13u   1    output reset
M13, M14      pmos     1u / 0.13u     1    node A and B reset (accelerators)
M17, M18      pmos,    1u, 0.5u /     1    output buffer
              nmos     0.13u
M19, M20      pmos,    1u, 0.5u /     1    dummy buffer on the other latch node
              nmos     0.13u
M21, M22      nmos     0.5u / 0.13u   1    gate reset to vrefp
M23, M24      pmos     2u / 0.13u     1    gate reset to vrefp
C1, C2        cap_cmim 8u x 8u             input coupling
M31, M32      nmos,    0.3u / 2u,     1    lat inverter with a slow pull-down
              pmos     1u / 0.13u
M33, M34      nmos,    1u, 2u /       1    latd driver
              pmos     0.13u
M35, M36      nmos,    1u / 0.13u,    1    p1 inverter with a slow pull-up
              pmos     0.3u / 3u
M37, M38      nmos,    0.5u, 1u /     1    p1d driver
              pmos     0.13u
============= ======== ============== ==== ==================================================

The schematic gives the reason for every size beside its device. Its estimated wire loads on lat
and vtail were removed once the pair was drawn, and every bench that holds cmp_pair now simulates
the extracted layout (see Layout below).

Ratio sweep
-----------

``make ratio-sweep`` runs the trip bench (dvcm = 0, no mismatch) at -40, 27 and 85 C for each of
ss at 1.08 V, tt at 1.2 V and ff at 1.32 V, with the tail and reference pair sizes of the netlist
replaced by each candidate's. Every candidate has the drawn tail switches (M15 4u, M16 3u). The
sweep also prints I6/I5 from a DC run of the two tails on the bias block's vtail with 0.2 V on
their drains. The table goes to build/ratio_sweep.txt. The error is the larger of the two trip
magnitudes' distances from 125 mV, negative when a trip lies inside +/-125 mV, and the slope is
that of the mean trip magnitude from -40 to 85 C. All figures come from the schematic.

=============== ============ ============ ==== ========== ======= ====== ====== ======
candidate       W5/L5 x ng   W6/L6 x ng   W3   worst      largest slope  slope  slope
                (um)         (um)         (um) error (mV) I6/I5   ss     tt     ff
                                                                  (uV/K) (uV/K) (uV/K)
=============== ============ ============ ==== ========== ======= ====== ====== ======
first-cut tails 20/1 x4      13/2 x2      2    +17.77     0.612   +161   +183   +187
L6 3            20/1 x4      14.6/3 x2    2    +18.71     0.594   +142   +167   +190
L5 0.7          21/0.7 x4    13/2 x2      2    -27.78     0.596   +52    +89    +117
L5 0.7 W6 15    21/0.7 x4    15/2 x2      2    +33.71     0.730   +7     +70    +114
L5 0.7 W6 13.8  21/0.7 x4    13.8/2 x2    2    -16.54     0.649   +41    +85    +119
W3 1            21/0.7 x4    13.8/2 x2    1    -15.61     0.649   +37    +93    +115
W3 4            21/0.7 x4    13.8/2 x2    4    -24.03     0.649   +7     +59    +114
W3 4 W6 14.4    21/0.7 x4    14.4/2 x2    4    -15.60     0.689   -8     +59    +118
W3 4 W6 14.7    21/0.7 x4    14.7/2 x2    4    +12.20     0.709   -15    +59    +114
W3 4 W6 14.5    21/0.7 x4    14.5/2 x2    4    -13.73     0.696   -8     +59    +110
=============== ============ ============ ==== ========== ======= ====== ====== ======

The last candidate is the one drawn. Its nine points:

======= ====== ===== ======== ======== ==========
process temp   I6/I5 hi trip  lo trip  error
        (C)          (mV)     (mV)     (mV)
======= ====== ===== ======== ======== ==========
ss      -40    0.696 +132.05  -133.45  +8.45
ss      27     0.576 +127.34  -128.75  +3.75
ss      85     0.505 +131.06  -132.47  +7.47
tt      -40    0.620 +119.82  -119.35  -5.65
tt      27     0.518 +120.70  -120.23  -4.77
tt      85     0.460 +127.19  -126.72  +2.19
ff      -40    0.551 +111.27  -111.74  -13.73
ff      27     0.468 +115.85  -116.31  -9.15
ff      85     0.421 +125.04  -125.51  +0.51
======= ====== ===== ======== ======== ==========

The sweep takes 2 min 41 s on three cores. Its worst error of 13.7 mV is within the 25 mV that
the budget gives process and temperature, and the mismatch runs below add the rest. I6/I5 stays
under 0.85 for every candidate.

The first-cut tails drift by about +180 uV/K. A longer reference tail (L6 = 3u) did not help, and
L6 = 4u never decided high (see the design notes). A shorter input tail (L5 = 0.7u) halved the
drift at ss and tt, and a 4u reference pair flattened it further. W6 = 14.5u centres the nine
points. The trips rise steeply with W6 (2 to 3 mV per percent), so W6 carries the centring.

Results
-------

The figures below come from the schematic with its estimated wire loads, as it was before the
layout, from ``signoff sim signoff/weytrip.toml BENCH --corner
CORNER`` (trip with ``--samples 0 --at dvcm=-0.1,0,0.1`` for the nominal trips and ``--samples 10``
for mismatch, seed as signoff draws it, and ``--samples 40 --seed 1`` at tt). Time per run is the
ngspice run of one sample. Trip runs ran three at a time, decision runs one at a time. The bench
then held the common mode through the gates' reset, so the dvcm row shows the reset at work and
not the pairs' response to a common-mode step.

========================================== ============ ============ ============
figure                                     tt           slow         fast
========================================== ============ ============ ============
hi trip, no mismatch (mV)                  +120.70      +132.05      +125.04
lo trip, no mismatch (mV)                  -120.23      -133.45      -125.51
change of either trip over dvcm +/-0.1 V   0.00         0.93         0.00
trip_hi, abs(mean) + 3 sigma (mV)          16.5         24.7         20.1
trip_lo, abs(mean) + 3 sigma (mV)          18.7         25.4         15.4
sigma of hi, lo (mV)                       4.1, 5.1     6.4, 6.0     6.2, 4.9
M5 Vds - Vdsat, no mismatch (mV)           218          164          282
M6 Vds - Vdsat, no mismatch (mV)           215          124          309
least M5, M6 Vds - Vdsat, mismatch (mV)    179, 181     136, 104     260, 286
trip run time, mean (max) (s)              5.2 (7.1)    5.2 (6.4)    5.0 (6.6)
decision.delay_ns (ns)                     1.68         2.16         1.47
decision run time (s)                      6.5          6.3          6.0
========================================== ============ ============ ============

The 3 sigma rows give the worst of dvcm = -0.1, 0 and +0.1, as the rows trip_hi and trip_lo are
judged, and their limit is 60 mV. Mismatch at tt covers 40 samples, and at slow and fast 10. The
trip run times are over the mismatch runs (120 at tt, 30 at slow and fast), with three runs at a
time on the shared machine. The three runs without mismatch took 4.7, 4.2 and 4.8 s on average at
tt, slow and fast, and a slow run of 10 decisions alone on the machine took 3.9 s. Each search
takes 5 decisions when its trip lies within 7.5 mV of where it starts, and 7 or 9 otherwise, so a
trip run makes 10 to 14 decisions (11.6 on average at slow).

The decision row is held at slow only.

The crossings of the specification's ranges, including the sf and fs corners and passives
against transistors, are recorded in the crossings document.

Benches
-------

Both benches hold cmp_pair with the bias block. lat, p1 and p1b come through copies of the clock
generator's output drivers (W = 1u and 2u), fed with 0.3 ns edges and timed as the clock
generator's outputs at tt, where p1 falls 1.9 ns and lat 2.2 ns after clk falls, and lat rises
3.9 ns and p1 81 ns after clk rises. Each line carries 10 fF of wiring. The whole clock generator costs four
times as much per decision and would put the trip bench far over its 5 s. The inputs are driven
through 500 ohm with 1 ns edges. They are equal at VCM in phase 1 and step to the test input 10
ns into phase 2 (30 ns into the cycle), and return when p1 rises. In the trip bench their common
mode steps by dvcm at the same time, which is 1.8 ns or more after p1d has released the gates at
every corner (p1d falls 27.0, 28.2 and 26.4 ns into the cycle at tt, slow and fast, without
mismatch). vrefp and vrefn come straight from the bench sources (see the design notes), and
ibias has 1 pF of pin load.

A bench is one continuous transient at 1 MHz. It stops 116 ns after each rising lat edge, reads the
decision, and sets the next input while the inputs are equal, so each bisection step is one clocked
decision after a reset. In the trip bench the stop fires at or after its time, and a marker source
with a corner 1 ns ahead of every rising lat edge brings the solver to that edge in short steps.
The marker falls slowly and ends on the next p1 edge, so it adds no sharp corner of its own.
Both guard against breakpoints that ngspice drops after a resume (see the design notes). The
operating point is taken with clk high and the gates reset. It uses ngspice's transient solution
in 10 ns steps, over 4 us in the decision bench and 2 us in the trip bench, because Newton and
gmin stepping fail on the decided latch in about half of the mismatch samples.

The trip bench searches each comparator in turn. A search starts at its expected trip (+125 mV
for hi, the negated hi trip for lo) and steps outward by 7.5 mV, doubling, until the decision
changes, then bisects to a bracket of 1.9 mV or less. A search that passes the full scale stops.
The bracket was 0.94 mV in the runs of the tables below; it was widened to save one decision a
search, about a tenth of the bench's CI time, since a centre within +/-0.94 mV of the boundary
adds under 0.6 mV rms to a trip spread of several mV. The
bench writes one plot a decision (time, lat, inp, inn, dhi, dlo) to trip.raw, which
``python3 -m weytrip.trip`` reads. It also prints the drain voltage of M5 and M6 of each
comparator 1 ns after lat rises in the last decision of its search. Vds - Vdsat, which the first
schematic runs printed, needs the devices' operating point by name, and the extracted netlist
renumbers the devices. The load on dhi and dlo is 5 fF.

The decision bench runs the same search, then decides 5 mV above and 5 mV below the bracket's
centre. Each is timed from lat at 50% to the rising output at 50%, which is dhi or dlo above
the trip and the complementary buffer below it. Outputs and complements carry cload (20 fF).
decision.delay_ns is the largest of the four.

Layout
------

``make layout`` runs one Magic Tcl script, layout/cmp_pair.tcl, in batch and writes
build/layout/cmp_pair.gds. Every device comes from the kit's generators (sg13_lv_nmos,
sg13_lv_pmos and cap_cmim) at fixed coordinates, and every wire is drawn by the script. The cell
is 60.3 um by 50.0 um (3012 um2). The hi comparator is drawn once and placed again mirrored about
the cell's centre line as lo. The reference gates are crossed in the centre column, so M3 of hi
and M4 of lo take refn.

================ ===========================================================================
region           content
================ ===========================================================================
centre column    lat and p1 buffers M31 to M38 (M34 as two w = 1u pieces), and the lat,
                 vtail, latd, p1d, p1db, refp and refn lines across the cell
pair row         D M3 M1 M2 M4 D M4 M2 M1 M3 D, M1 and M2 as two w = 4u pieces, M3 and M4 as
                 two w = 2u pieces, all in one orientation, with a dummy at each end and one
                 on the axis
reset switches   M21 M23 and M24 M22 above the pair row, in their own well
latch rows       PMOS M17 M10 M9 M13 and M14 M12 M11 M19, NMOS M18 M8 and M7 M20, each
                 mirrored about the half's axis
tail row         M15, M5 (four fingers), M6 (two fingers) and M16, side by side
coupling caps    C1 and C2 side by side along the top edge, top plates down to gp and gn
ties             substrate tie strips along the pair and tail channels, a well tie along the
                 latch PMOS row
================ ===========================================================================

Each quarter of the pair row mirrors about its own centre with a and b exchanged, and every device
has one piece with its drain to the left and one to the right, so both pairs are common-centroid
and every a or b column has its own net or a grounded dummy beside it. The channels between the
rows carry the differential nets between grounded shields (sref, shield, a, b, shield under the
pair row, and shield, outa, shield, outb, shield in the latch channel), and latd runs alone in the
bottom channel. Where a pair cannot mirror, both members get the same length, crossings and
shields. All twelve ports are labelled on metal in the top cell, and so are the internal nets
that the benches probe or that matter for matching (dhi_b, dlo_b, tin, tref, outa, outb, a, b,
gp, gn, sin, sref, latd, latm, p1d and p1db).

The trip point follows even a fraction of a femtofarad of unequal coupling to latd or the tail
nodes. A first drawing with latd 1.20 fF from outa but 0.43 fF from outb, and sref 2.82 fF
from a but 1.49 fF from b, tripped at +176.9 and -107.2 mV at tt, an offset of about 39 mV on
both comparators (see the design notes). In the drawing now committed the largest difference to
any net that switches during a decision is 0.006 fF for a and b, 0.004 fF for outa and outb and
0.013 fF for dhi and dhi_b.

Extracted wiring, from ``signoff extract signoff/cmp_pair.toml cmp_pair`` (capacitance only, all
wiring capacitance on the net, coupling included; lo is the mirror of hi):

========= ============ ========= ============
net       wiring (fF)  net       wiring (fF)
========= ============ ========= ============
gp_hi     7.84         gn_hi     7.62
a_hi      7.63         b_hi      7.63
outa_hi   8.21         outb_hi   8.22
lat       9.50         vtail     22.36
latd      9.16         dhi, dlo  2.42
p1d       10.46        p1db      8.84
========= ============ ========= ============

The schematic's former estimates were 4 fF on lat and 2 fF on vtail.

p1d and p1db switch in opposite directions while the gates are released, and p1db rises only
through the weak M36, so any capacitance between them slows the release. In the first drawing
the p1d track ran 0.5 um from p1db across the whole cell, with 7.91 fF between them, and p1d fell
8.66 ns after p1 at fast against 4.75 ns on the schematic, after p2 had started. The p1d track
now lies 1.8 um above p1db, at y = 38.3 um over the reset switches, and its centre riser at
x = 35.9 um, which leaves 2.02 fF between them. The track reaches past the C1 island as well as
the C2 one, so gp and gn each pass under it once. M36 was then shortened from 4u to 3u on the
extracted netlist, and p1d now falls 4.46 ns after p1 at fast (clkgen bench, extracted pair).

Extracted against schematic. Trip figures come from ``signoff sim signoff/weytrip.toml trip
--corner CORNER`` with ``--samples 0 --at dvcm=0`` for the nominal trips and ``--samples 40`` for
mismatch (worst of dvcm = -0.1, 0 and +0.1), and the decision time from ``signoff sim
signoff/cmp_pair.toml decision --corner slow``. The schematic rows are the schematic without its
former wire loads, run the same way with M36 = 4u and the common mode held through the reset, and
were not repeated. The extracted rows come from the drawing with p1d on its own track and M36 =
3u, with the trip bench that steps the common mode (see Input common mode), so the 3 sigma rows
include the pairs' response to dvcm = +/-0.1 V and the schematic's do not. The drain voltages
cover all three dvcm points. With the common mode held, the same drawing gave 18.5, 27.3 and 14.5
mV for trip_hi and 20.6, 27.4 and 19.1 mV for trip_lo.

========================================== ================ ================ ================
figure                                     tt               slow             fast
========================================== ================ ================ ================
hi trip, no mismatch, schematic (mV)       +120.70          +132.05          +126.06
hi trip, no mismatch, extracted (mV)       +120.37          +133.45          +123.12
lo trip, no mismatch, schematic (mV)       -121.17          -133.46          -125.59
lo trip, no mismatch, extracted (mV)       -119.23          -132.49          -123.52
trip_hi, abs(mean) + 3 sigma, extracted    21.0             37.7             17.2
trip_lo, abs(mean) + 3 sigma, extracted    22.4             38.6             21.5
sigma of hi, lo, extracted, dvcm = 0 (mV)  4.5, 5.3         6.4, 5.6         4.3, 5.9
M5, M6 drain voltage, extracted (mV)       307 to 459,      230 to 371,      395 to 548,
                                           363 to 390       241 to 266       481 to 507
decision.delay_ns, extracted (ns)                           2.49
decision.delay_ns, schematic (ns)                           2.15
========================================== ================ ================ ================

Mismatch gives each drawn piece its own draw, which raises sigma by about 1 mV against the
schematic's single devices. With every wiring capacitor removed, the extracted netlist trips at the
schematic's offset but 6 to 12 mV further out, most of it from the kit model's post-layout
setting (pre_layout = 0), which drops the gate overlap capacitance that the pre-layout model
estimates. The wiring on the latch's clock nodes pulls the trips back by a similar amount, so the
agreement above is partly a cancellation. The decision is 0.34 ns slower than on the schematic,
with 0.5 ns left against the specification's 3 ns.

The project's own measure of two kit rules on the same GDS (``make rules``) puts the farthest N+
point 11.2 um from a substrate tie (LU.b, 20 um). It finds nine wide lines: two on Metal2 and one
on Metal3, with no neighbour within 0.96 um over a run above 1 um, and six on Metal5, whose least
space to a neighbour is 0.50 um against 0.24 um. The kit's DRC deck, run by
signoff, finds no error, and LVS matches (72 devices, 38 nets).

Input common mode
-----------------

The rows trip_hi and trip_lo are judged at dvcm = -0.1, 0 and +0.1 V. The trip bench used to add
dvcm to the inputs for the whole run, so the shifted common mode was already on the inputs while
p1d held the gates at vrefp, and C1 and C2 stored it. The trips then moved by at most 0.5 mV
over dvcm, which is the reset working as designed and says nothing about the pairs. In the bench
now committed the common mode steps by dvcm together with the differential input, after the
release, as the OTA outputs move in phase 2.

Both columns come from ``signoff sim signoff/weytrip.toml trip`` on the extracted layout with p1d
on its own track and M36 = 0.3u / 3u (40 samples at each corner and dvcm, seeds as signoff draws
them, 360 runs each). Before is the bench with the common mode held through the reset, after is
the bench with the step. Each figure is abs(mean) + 3 sigma of the trip error in mV, as the rows
judge it, and the mean error is given for the bench with the step.

======= ====== ========= ========= ========== ========= ========= ==========
corner  dvcm   trip_hi   trip_hi   hi mean    trip_lo   trip_lo   lo mean
        (V)    before    after     after      before    after     after
======= ====== ========= ========= ========== ========= ========= ==========
tt      -0.1   18.5      21.0      -8.7       20.6      22.4      +8.0
tt      0      18.0      18.0      -4.6       20.5      20.5      +4.5
tt      +0.1   17.9      15.8      +1.2       20.0      18.7      -1.1
slow    -0.1   27.0      21.2      +2.6       26.2      20.6      -4.4
slow    0      27.0      27.0      +7.9       26.1      26.1      -9.2
slow    +0.1   27.3      37.7      +16.7      27.4      38.6      -18.0
fast    -0.1   14.5      16.4      -3.4       19.1      19.4      +2.9
fast    0      14.4      14.4      -1.4       19.0      19.0      +1.4
fast    +0.1   14.5      17.2      +3.0       18.9      21.5      -2.4
======= ====== ========= ========= ========== ========= ========= ==========

A rising common mode moves both trips outward, by 4 to 6 mV for +0.1 V at tt and fast and 9 mV
at slow, and a falling one moves them inward by 2 to 5 mV. The step moves the input pair's tail
node with it, by 50 to 58 mV at slow for 0.1 V, while the reference pair stays at its own level. The worst point is
now slow at dvcm = +0.1 V, with 37.7 mV for trip_hi and 38.6 mV for trip_lo against the limit of
60 mV, where the held common mode gave 27.3 and 27.4 mV. The least drain voltage of the input
tail M5 falls to 230 mV at slow with dvcm = -0.1 V (288 mV at dvcm = 0), and that of M6 stays at
241 mV. Both rows still hold at every corner and dvcm.

Trip points against temperature
-------------------------------

``make trip-temperature`` runs the trip bench through the runner of ``python3 -m weytrip.trip``
on the extracted comparator pair (build/extracted/cmp_pair.spice, from ``signoff extract``) with
the bias block's schematic, at 1.2 V, dvcm = 0 and without mismatch. It covers the processes tt,
ss, ff, sf and fs at -40, -10, 27, 55 and 85 C, with the passives that the sign-off corners pair
with each process (typical for sf and fs). scripts/trip_temperature.py prints the table to
build/trip_temperature.txt and draws doc/img/trip_temperature.png. It fails, and draws nothing,
when any of the 25 points cannot be measured. The make target is not part of CI.

====== ================== ================== ================== ================== ==================
temp   tt                 ss                 ff                 sf                 fs
(C)    hi / lo (mV)       hi / lo (mV)       hi / lo (mV)       hi / lo (mV)       hi / lo (mV)
====== ================== ================== ================== ================== ==================
-40    +120.36 / -119.29  +131.59 / -130.61  +111.02 / -109.84  +127.85 / -126.83  +112.88 / -111.76
-10    +118.50 / -117.39  +129.72 / -128.71  +111.02 / -109.80  +125.98 / -124.93  +112.89 / -111.73
27     +120.37 / -119.23  +129.73 / -128.68  +114.76 / -113.50  +125.99 / -126.77  +114.76 / -113.56
55     +122.25 / -121.07  +129.74 / -130.54  +118.49 / -117.20  +127.87 / -128.62  +116.63 / -117.27
85     +126.00 / -124.79  +133.49 / -132.39  +122.00 / -122.55  +131.62 / -130.47  +120.33 / -120.93
====== ================== ================== ================== ================== ==================

Each figure is the centre of the bench's bracket of 1.9 mV or less, from a run of the drawing with
p1d on its own track and M36 = 0.3u / 3u, so neighbouring temperatures can give the same trip. The
tt point at 27 C is the extracted figure of the table above. The largest error from +/-125 mV is
+15.2 mV (lo at ff, -10 C). From -40 to 85 C the trips move outward, by 1.9 mV (hi) at ss and
11.0 mV at ff, so the spread between processes shrinks from 20.6 mV at -40 C to 13.2 mV at 85 C.
The supply is 1.2 V at every point, so the ss and ff figures differ from those of the slow and
fast corners. The run time of this run was not recorded; with the first drawing and a 0.94 mV
bracket the 25 runs took 91 s with two at once.

.. image:: img/trip_temperature.png

Changes from the published circuit
----------------------------------

================================ ==============================================================
change                           reason
================================ ==============================================================
input pair coupled through C1,   At 1.2 V a DC-coupled input pair at VCM - 0.1 V leaves M5
C2 and reset to vrefp in phase 1 with little Vds at slow, and its current and the trip move
                                 with the input common mode. With the gates reset to vrefp
                                 both pairs start from one common mode, a step of +/-0.1 V
                                 after the reset moves the trips by 2 to 9 mV, and M5 keeps
                                 164 mV of Vds - Vdsat at slow (schematic, no step).
tail gates held at vtail, tails  Switching the tail gates between vss and vtail would take
switched by M15, M16 in series   their gate charge from vtail at every lat edge and droop it
                                 during the decision. The series switches keep the lat edges
                                 off vtail.
threshold set by W6/W5 and W3,   At 1.2 V the reference pair is steered hard by 0.5 V, so the
not W3/W1 alone                  square-law relation between W3/W1 and the threshold does not
                                 hold. The sizes come from the ratio sweep.
M5 shorter than the vtail diode  Gives I6/I5 a negative temperature slope against the trip's
                                 positive one.
local lat and p1 buffers         latd holds A and B at vdda while the tails start, and p1d holds
                                 the gate reset past the latch reset.
output inverters on both latch   As published, the dummy buffer keeps the latch nodes equally
nodes                            loaded.
================================ ==============================================================
