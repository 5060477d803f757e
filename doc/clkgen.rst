Clock generator
===============

The clock generator turns the 1 MHz bench clock into the two non-overlapping phases p1 and p2,
their early copies p1e and p2e, the complements of all four, and the comparator strobe lat. clk
high is phase 1 (OTA reset, input sampling in the first cycle) and clk low is phase 2 (amplify).
The order of the edges is set by gates and by weak inverters loaded with cap_cmim capacitors, so
every delay scales with the same device speed and the order holds at every corner.

Operation
---------

The input inverters give ckb and ck. Each phase signal is a gate of the clock and of delayed
copies of the other phases:

=========== =================================== ==============================================
signal      logic                               delay element
=========== =================================== ==============================================
lat         clk delayed, and not p2e            M5, M6 (l=2u) on C1 (32 fF) delay clk
latd        lat delayed                         two stages M17 to M24 (l=2u) on C2, C3 (32 fF)
lats        lat delayed                         two stages M79 to M86 (0.15u/8u) on C6, C7
                                                (97 fF)
p2          not p1, and not (latd and lats)
p2e         not ck, not p1 and not latd
p1e         ck and not p2 delayed               M51, M52 (l=2u) on C4 (20 fF) delay p2
p1          p1e delayed                         M67, M68 (l=1u) on C5 (20 fF)
=========== =================================== ==============================================

When clk rises, p2e falls first through ck, which opens the top plates of the sampling bank.
lat rises once its delayed clock is high and p2e is low, and the comparators decide. p2 falls
only once both latd and lats are high, 45 to 84 ns after lat, which lets the OTA recover from the
comparator kickback before the top plates of the amplifying bank open. A bank that holds its
charge into the next cycle keeps it only if its top plate opens on a settled loop. p1e and p1
then rise after the delayed p2.

When clk falls, p1e falls at once (the input sample instant in the first cycle) and p1 follows
through its delay stage. lat falls after its delayed clock, at least 1 ns after clk, so the
sequencer's capture of dhi and dlo holds. p2e and p2 rise once p1 is low and latd has fallen,
at least 4 ns after clk, while the sequencer's selects are valid within 2 ns.

Each complement (p1b, p1eb, p2b, p2eb) is taken from the output of the signal's gate through an
always-on pass gate, which stands in for the first inverter on the true path, and has a driver of
the same size. A signal and its complement cross within 0.1 ns of each other.

The phase 1 that results is about 420 ns long and the phase 2 about 570 ns. The residue is read
400 ns into phase 2.

Ports
-----

============ ========= ==================================================================
port         direction description
============ ========= ==================================================================
vdda, vss    supply    1.08 to 1.32 V
clk          input     1 MHz, 50% duty cycle
p1, p1b      output    phase 1 and its complement: OTA output reset, CMFB share,
                       comparator input reset, mdac input and select latch
p1e, p1eb    output    early phase 1: bank A top plates while sampling the input
p2, p2b      output    phase 2 and its complement: mdac top plates to the summing nodes,
                       reference gates, select latches, CMFB refresh
p2e, p2eb    output    early phase 2: top plates of the sampling bank
lat          output    comparator strobe
============ ========= ==================================================================

Devices
-------

Every device carries the reason for its size beside it in xschem/clkgen.sch. Logic gates use
0.3u NMOS and 0.6u PMOS per unit, with series stacks widened by their depth. Drivers are 0.6u / 1.2u
for p2, p2e, p1e and their complements, and 1u / 2u for p1, p1b and lat, which carry the OTA and
comparator switches. The delay stages are weak inverters with long channels (l = 1u, 2u and 8u)
loaded with cap_cmim, each followed by a minimum inverter that restores the edge. In the lats
path, M81, M82, M85 and M86 have l = 1u to limit the crossbar current on the slow edges.

Clock order
-----------

The clkgen bench (benches/clkgen.sp) loads the clock generator with its real next stages: the
mdac, OTA, comparator pair and bias block wired as in the top level, with the top level's
estimated wire loads. The clock generator has a supply of its own, so its power is metered apart.
The sources ramp up from zero over 1 us (uic), and the clock (1 ns edges through 50 ohm) then runs
two cycles with the selects toggling as in a conversion (1 kOhm, 1 ns after each falling clk
edge). The edges are read at 50% of the supply after clk rises at 3 us and falls at 3.5 us. A
phase counts as off once both of its gate signals have crossed, and as on once either has.
clkgen.margin_ns is the least margin of the separations below against their minimum.

The clock generator, mdac, OTA and bias block are schematics, and the comparator pair is its
extracted layout. The figures come from ``signoff sim signoff/weytrip.toml clkgen --corner
CORNER`` (the last two columns with ``--corner fast --at temp=-40`` and ``--corner fast --at
vdd=1.08``, run outside CI at the crossings of the specification's ranges), with the drawn
comparator pair of M36 = 0.3u / 3u and p1d on its own track. Times in ns.

=============================== ======= ======= ======= ======= =============== ==============
separation                      minimum tt      slow    fast    fast, -40 C     fast, 1.08 V
=============================== ======= ======= ======= ======= =============== ==============
p2e off to lat rise             0       3.31    4.36    2.77    2.11            3.56
lat rise to p2 off              3       74.1    82.5    71.0    44.7            84.1
p2 off to p1 or p1e on          1       2.71    3.65    2.25    1.75            2.93
clk fall to lat fall            1       2.18    2.90    1.86    1.36            2.33
p1e off to p1 off               0.5     1.35    1.90    1.06    0.84            1.41
p1 off to p2 or p2e on          1       7.62    10.24   6.40    4.76            8.20
clk fall to p2 or p2e on        4       9.59    13.02   7.92    6.05            10.22
mdac p2l fall to p1 or p1e on   0       1.73    2.25    1.47    1.12            1.89
p1d fall to p2 or p2e on        1       2.60    4.02    1.94    1.40            2.38
clkgen.margin_ns                0       0.848   1.401   0.557   0.339           0.912
p1 off to p1d fall                      5.02    6.22    4.46    3.36            5.82
clock generator power (uW)              1.56    1.07    2.58    2.03            1.52
time per run (s)                        42      42      40      40              36
=============================== ======= ======= ======= ======= =============== ==============

p1d is the comparator pair's own delayed p1, which releases the input gates (see the comparator
pair document). Its fall is read on the extracted net xcmp.p1d, at the falling clk edge of 3.5 us,
and must come 1 ns before phase 2 starts to move the OTA outputs. With the first drawing of the
pair, where p1d ran beside p1db across the cell, p1d fell 9.52, 11.31 and 8.66 ns after p1 at tt,
slow and fast, 1.07 to 2.25 ns after phase 2 had started, so the margin would have been -2.90,
-2.07 and -3.25 ns. The time per run is that of the whole ``signoff sim`` command, with the three
corners run at once and the two crossings at once.

The least margin is always p1e to p1 at the falling edge, and it is smallest at ff and -40 C,
where the weak stages are fastest. p1d to p2 is the next least, with 0.40 ns over its minimum
at ff and -40 C. The row clock_order holds at every corner.

The clock order at every crossing of the specification's ranges is in the crossings document
(0.34 ns at least, at ff, 1.32 V, -40 C). The runs there with 20 mismatch seeds at fast and at
ff, 1.32 V, -40 C (0.306 ns at least) were made before the bench read p1d, and were not
repeated.

Not run: an extracted layout of the clock generator, which stays a schematic.
