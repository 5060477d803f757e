Comparator pair design notes
============================

Trip bench far over its time budget
-----------------------------------

The first trip bench took 37 s a run at slow, against 5 s.

Cause: each of its 18 bisection steps was a separate transient of 1030 ns with its own operating
point, and the whole clock generator was simulated with it. The operating point cost 0.6 s a step
and the transient 1.4 s, three quarters of it in the clock generator's delay chains at each edge.

Fix: the bench runs one continuous transient at the 1 MHz clock, stops once a cycle to read the
decision and set the next input, and writes one plot a decision. lat, p1 and p1b come from copies
of the clock generator's output drivers. The search starts at the expected trip, so a search
takes 5 to 7 decisions. A slow run of 10 decisions alone on the machine now takes 3.9 s, and
30 mismatch runs at slow, three at a time, took 5.3 s on average and 6.7 s at most.

Common-mode shift never reached the trip bench
----------------------------------------------

The trip runs at dvcm = -0.1 and +0.1 gave the same trips as dvcm = 0.

Cause: signoff writes its parameters ahead of the deck, and the deck's own ``.param dvcm=0`` came
later, which ngspice takes as the value.

Fix: the trip bench defines no default for dvcm, and the decision bench none for cload. A run now
shows the input common mode at the set level.

Decision bench stopped at the ibias node
----------------------------------------

The first decision run at tt stopped with "timestep too small" at the ibias node, at the
first rising lat edge.

Cause: the bench current source drove ibias, a cascode drain with 5 fF on it, as an ideal source,
so the lat edges coupled into a node with almost no capacitance.

Fix: both benches give ibias the 1 pF of a pin and its wiring. The decision bench has since run
clean at tt, slow and fast.

Operating point fell back to a transient
----------------------------------------

In 18 of 30 mismatch samples at slow, Newton, gmin stepping and source stepping all failed, and
ngspice fell back to its transient operating point. The failed attempts cost about 1 s a run.

Cause: with lat high the decided latch carries no current, so nodes A and B and the tail nodes are
held only by leakage and the Jacobian is close to singular. The bias block adds a second solution
at zero current.

Fix: the benches start ngspice's transient operating point directly (4 us in 20 ns steps), which
took 0.25 to 0.4 s in every sample tried. With 100 ns steps it stalled on the first-cut tails at
ss, -40 C.

Bisection ran past the full scale
---------------------------------

A candidate with the reference tail at L = 4u never decided high, and the search kept doubling
its step up to 4 V of differential input.

Cause: the search had no bound, and that candidate's larger reference tail drain gives the
reference pair a current spike when lat rises, so its pair wins any input.

Fix: a search that passes the full scale stops and leaves no trip, which the trip extractor
reports as a failure. The candidate was dropped.

Trip points drift with temperature
----------------------------------

The first-cut tails (M5 20u/1u, M6 13u/2u) moved the trips by +172 to +217 uV/K, from 111 mV at
ff, -40 C to 143 mV at ss, 85 C (the ratio sweep on the first-cut netlist).

Cause: with the reference pair fully steered, the trip is the input at which the input pair's
imbalance equals I6. That input scales with the pair's overdrive, which rises with temperature,
and the first-cut ratio I6/I5 fell by only 16% from -40 to 85 C.

Fix: M5 is shortened to 0.7u (21u wide), which lets I5 rise against the 1u vtail diode with
temperature, the reference pair is widened to 4u, and M6 to 14.5u to recentre. The slope is now
-8 to +110 uV/K and the nine process and temperature points lie within -13.7 and +8.5 mV
(``make ratio-sweep``).

Tail switch drop above its target
---------------------------------

With the final tails, the 2u input tail switch M15 dropped 32 mV at slow 1 ns after lat rose, and
the reference tail switch M16 20 mV, against at most 20 mV.

Cause: at 1.08 V and -40 C a 2u switch has too much on-resistance for the tail currents, and
the input tail carries the larger one.

Fix: M15 is 4u and M16 3u, which drop 16 mV and 13 mV. The trips moved by at most 4 mV, within
the centring of the ratio sweep, which was rerun with these switches.

Time step collapsed at refp
---------------------------

One mismatch sample at slow (dvcm = +0.1, sample 5) stopped with "timestep too small" at refp
while the latch of its tenth decision resolved.

Cause: the bench fed vrefp through 10 ohm with 1 pF on the pin, a 10 ps node that the reference
pair's gate charge kicks at every lat edge. With 10 pF that sample passed, but another (dvcm = 0,
sample 1) stopped in the same way in its eleventh decision.

Fix: both benches drive refp and refn straight from the bench sources. The comparators draw
only gate charge from them, so the trips do not depend on it, and both samples then ran to
their end with 12 decisions.

Trip runs lost to breakpoints dropped on resume
-----------------------------------------------

Two mismatch runs of the trip bench at tt gave no trip. In one (dvcm = +0.1, seed 23) the trip
extractor found the lower comparator's decisions changing three times along the input. Its tenth
decision was read at -114.62 mV although the bench had set -117.97 mV, and every other decision
fitted one trip between -117.03 and -116.09 mV. In the other (dvcm = -0.1, seed 10035 of
``--seed 1``) the lower search read the same decision at every input out to the full scale.

Cause: each ``resume`` sets ngspice's least breakpoint spacing to 5e-5 of the maximum step, which
is 2.5 ps for the bench's 50 ns, and a breakpoint that lies that close after an accepted time
point is dropped. In the first run a 50 ns step ended 0.44 ps before latn began to fall, so the
next step took the whole lat edge in 0.3 ns. The kick of the tails on inp and inn was averaged
over that step, and the input read at the lat edge was 3.4 mV off. In the second run a step
ended 1.5 ps before the 640 ns stop, so ``stop when time =`` never fired. The transient ran to its
end with that cycle's input, and the search read its last point at every later step. A probe
deck outside the project's benches, one pulse into an RC stopped and resumed once, drops an edge
or a stop that lies 0.05 to 2.4 ps after a 50 ns step, and none at 2.6 ps or without the resume.
``.option minbreak`` does not change this.

The comparator carries no decision from one cycle to the next that the bench could resolve. A
copy of the seed 23 run (tt, dvcm = +0.1) was given a fixed list of inputs in place of the
search. It decided -116.3 mV high and -116.6 and -116.9 mV low, each once after a forced high
decision at -100 mV and once after a forced low one at -130 mV. Before lat rose, the gate
difference of the lower comparator differed by 8.4 uV between the two histories (about 10 uV at
the input), sin by 20 uV, and sref and vtail by less than 10 uV.

Fix: the trip bench sets only its next stop, on ``time ge``, so a dropped stop fires one step
late while the decision is still held. A marker source with a corner 1 ns ahead of every lat
rise brings the solver to that edge in short steps, and where the marker's own corner is dropped
the step is still cut at the edge. Both runs, rerun from their decks with the fixed bench, now
give trips (seed 23 at +131.01 and -116.49 mV, seed 10035 at +120.69 and -129.61 mV), and all
120 runs of ``signoff sim signoff/weytrip.toml trip --corner tt --samples 40 --seed 1`` give a
value. The nominal trips at fast and three points of the ratio sweep moved by one bracket (0.94
mV or less) with the new bench, since one of their bisection steps fell close enough to the trip
to be decided either way. These figures come from the schematic. The decision bench stops and
resumes in the same way.

Extracted trip points offset by 39 mV
-------------------------------------

The first drawing passed DRC and LVS, but on its extracted netlist the nominal trips at tt were
+176.9 and -107.2 mV against +120.7 and -121.2 mV on the schematic, and the trip bench needed 20
to 22 decisions a run instead of 10 to 12.

Cause: unequal wiring between the members of each differential pair. latd, which rises at the
start of every decision while the latch nodes are precharged, coupled 1.20 fF into outa and
0.43 fF into outb, sref coupled 2.82 fF into a and 1.49 fF into b, and a carried 1.2 fF more
wiring than b. Replacing every coupling capacitor by its value to ground moved the trips to
+136.7 and -116.5 mV, so most of the offset came from coupling to switching nets.

Fix: the pair row was redrawn with a dummy on its axis and each quarter mirrored with a and b
exchanged, the pair and latch channels carry a, b, outa and outb between grounded shields, latd
runs alone in the bottom channel, and every member of a pair gets the same length, crossings and
shields. The largest remaining difference to a switching net is 0.013 fF, and the extracted
trips now lie within 3 mV of the schematic's at tt, slow and fast.

Transient operating point stopped at ibias
------------------------------------------

With the estimated wire loads on lat and vtail removed from the schematic, the trip bench at slow
without mismatch stopped with "timestep too small" at ibias, and so did one of four mismatch
samples on the extracted layout.

Cause: the transient operating point took 20 ns steps through the first microseconds, where the
bias block and the precharged latch move fast, and the step control lost the cascode node.

Fix: the trip and decision benches take the transient operating point in 10 ns steps. Both
failing runs then completed, and 360 extracted trip runs at tt, slow and fast completed with
none lost.

Generator widths are per finger
-------------------------------

The first drawing of M5 failed LVS with four fingers of 21 um each.

Cause: Magic's sg13_lv_nmos generator takes w per finger, while the netlist gives the total width.

Fix: the drawing script divides each device's width by its finger count before it calls the
generator.

Tail headroom probe lost on the extracted netlist
-------------------------------------------------

The trip bench printed Vds - Vdsat of M5 and M6 from each device's operating point, addressed by
its instance name, and the extracted netlist renumbers the devices, so that probe would fail.

Fix: the bench prints the tails' drain voltages from the labelled nets tin and tref, which the
extracted netlist keeps. Vds - Vdsat from the earlier schematic runs stays in the comparator
document.

Gate release after p2 on the drawn layout
-----------------------------------------

With p1d added to the clkgen bench's slack list (release at least 1 ns before phase 2), the
extracted pair gave a margin of -2.90, -2.07 and -3.25 ns at tt, slow and fast. p1d fell 9.52,
11.31 and 8.66 ns after p1, against 4.75 ns on the schematic at fast, so the input gates were
still held while the OTA outputs began to move.

Cause: p1d ran 0.5 um from p1db across the whole cell, 7.91 fF between the two. p1db rises through
the weak 0.3u / 4u pull-up M36, and the falling p1d pulled it back through that capacitance.

Fix: the p1d track moved from y = 37.0 to 38.3 um and its centre riser from x = 33.9 to 35.9 um,
which left 2.02 fF and p1d 6.90, 8.42 and 6.16 ns after p1, still short at tt and fast. M36 was
then shortened to 3u on the extracted netlist, and p1d now falls 5.02, 6.22 and 4.46 ns after p1,
1.94 ns or more before phase 2. The margin is back to 0.848, 1.401 and 0.557 ns, set by p1e to p1
as before, and at ff, 1.32 V, -40 C p1d leaves 0.40 ns over its minimum. DRC and LVS stay clean.

Common-mode rows measured nothing
---------------------------------

The trip runs at dvcm = -0.1, 0 and +0.1 V gave trips within 0.5 mV of each other at every corner.

Cause: the bench added dvcm to the inputs from the start of the run. The shifted common mode was
therefore on the inputs while p1d held the gates at vrefp, C1 and C2 stored it, and the pairs
never saw it. This is the reset doing its job, and it does not test the common-mode change that
the OTA outputs make in phase 2, after the release.

Fix: the common mode steps by dvcm together with the differential input, 30 ns into the cycle,
which is 1.8 ns or more after p1d has fallen at every corner in the trip bench. A step of
+0.1 V now moves the trips outward by 4 to 9 mV and the worst rows to 37.7 mV (trip_hi) and
38.6 mV (trip_lo) at slow, within the 60 mV limit (comparator pair document, Input common mode).

Trip bench over its run-time budget
-----------------------------------

The last CI run measured 7.0 s a run for the trip bench, against the design budget of 5 s.

Cause: ``.option acct`` on one run at slow (dvcm = +0.1 V, no mismatch, 10 decisions) gives 6.29
s of analysis, of which 5.81 s is loading the device models into the matrix, 0.21 s factoring and
0.07 s solving. The transient operating point takes 1912 of the 14636 iterations. The transient
accepts 2945 time points and rejects 842, about 295 accepted points a decision. Of those, about 71
fall at the p1 and lat edges that start phase 2, 29 at the release and the input step, 83 at
the decision, 48 at the p1 edge that resets the gates, and 47 in the settling tails and quiet
stretches, where the step grows to its 50 ns maximum. A further 16 follow the marker's sharp fall 50 ns after lat rises, which serves no
purpose. The cost is therefore about 1 s for loading and the operating point and 0.5 s a decision,
and a run makes 8 to 14 decisions (9.42 on average).

Fix: the marker falls slowly and ends on the next p1 edge, which saves 11 accepted points a
decision, and the transient operating point runs for 2 us in place of 4 us, which saves 400
iterations. The trips of the nine samples tried were the same to 0.1 uV with either operating
point.

Both runs are ``signoff sim signoff/weytrip.toml trip -j 3`` on the extracted pair with the
common-mode step, 360 runs each (40 samples at each corner and dvcm), three at a time on a machine
that other jobs were loading to 6 to 8 of its 8 cores. The time per run is from the start of each
ngspice run to its last output.

====================================== =============== ===============
figure                                 before          after
====================================== =============== ===============
time per run, mean (s)                 5.87            5.77
time per run, max (s)                  8.68            8.70
time per run at tt, slow, fast (s)     5.66, 6.28,     5.58, 6.24,
                                       5.68            5.50
CPU time of the whole command          35 min 50 s     35 min 17 s
decisions a run, mean                  9.42            9.42
largest change of a row figure (mV)                    0.077
====================================== =============== ===============

Every trip row figure stays within 0.1 mV, the resolution that the datasheet prints, at every
corner and dvcm. The largest change is trip_hi at fast with dvcm = +0.1 V, from 17.249 to 17.172
mV. At tt and slow every sample's trips agree to 0.005 mV. At fast the inputs read at the lat edge
move by about 0.015 mV, and one sample (dvcm = +0.1 V, sample 7) decided the step at +124.1 mV
the other way, which moved its upper trip by one bracket, from 123.20 to 125.05 mV.

The saving is about 2% and the bench stays above its budget. The other cuts, tried on copies of
the run decks, change the figures. A search that starts at each corner's mean trip and steps by
3.75 mV, with every input on the same 1.875 mV steps, would save 0.7 decisions a run on the
trips of the 360 runs with the common mode held. It
moved two of nine trial samples by one bracket, because a decision within about 0.1 mV of the trip
depends on the one before it (at slow, sample 2 decided +141.89 mV low after a high decision and
high after a low one). ``.option trtol=10`` moved one of six trial samples by one bracket, and a
100 ns maximum step moved the inputs read at the lat edge by up to 0.2 mV at fast. None of these
was kept. Meeting 5 s needs fewer decisions or a shorter quiet part of each cycle, and either
changes the figures.

Trip run stopped at ibias in its operating point
------------------------------------------------

After the bias block took its present unit devices (sink unit at l=4u, wider PMOS units), one
mismatch sample of the trip rows (slow, sample 19, all three dvcm) stopped with "Transient op
failed, timestep too small" and "trouble with node ibias" at the first timepoint of the 2 us
transient operating point. The other 357 runs finished.

Cause: numerics only. The same deck ran with 2, 5 or 20 ns steps in place of 10 ns, and with 0.5,
1.5 or 2 pF on ibias in place of 1 pF.

Fix: the operating point takes 20 ns steps. Every one of the 360 runs then finished
(``signoff sim signoff/weytrip.toml trip -j 8``, extracted pair, schematic bias). Of the 357 runs
that finish either way, 350 give the same trip points to the printed 0.1 uV, six move by 0.1 uV,
and one (fast, dvcm = 0, sample 16) moves its upper trip by one bisection bracket, from -0.20 to
-2.06 mV. trip_hi and trip_lo give 37.8 and -38.5 mV, both at slow. The step count of the operating
point halves, so the bench does less work a run.
