Crossings and mismatch
======================

The sign-off corners move process, supply and temperature together. slow is ss transistors with
worst-case passives at 1.08 V and -40 C, and fast is ff transistors with best-case passives at
1.32 V and 85 C. The specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow the other
pairings, and the passives need not follow the transistors. The runs below take every block bench
and the convert bench to those crossings, run mismatch where matching sets a margin, and test a
looser simulator tolerance for the convert bench. They run outside CI.

The crossings below come from the present circuits: the OTA, MDAC, clock generator and bias block
on their schematics and the comparator pair from its extracted layout, as signoff puts them in
every bench. None comes from the model. The convert tolerance and mismatch runs further down were
made with earlier circuits, as each section says.

Crossings
---------

mk/crossings.toml includes signoff/weytrip.toml and adds the crossings as corners, so each run is
a ``signoff sim`` of the project's own benches and rows. CI runs only the configurations in
signoff/, so these corners never enter a sign-off run. Passives means res, cap and hbt together.
Besides the sign-off corners, the crossings take every other pairing of 1.08 and 1.32 V with
-40 and 85 C for tt, ss and ff, those pairings for sf and fs at the ends that move the trip points
most, and ss and ff against the opposite passives.

=================== ======= ======== ====== ====
corner              process passives supply temp
                                     (V)    (C)
=================== ======= ======== ====== ====
``ss_1.32_85``      ss      wcs      1.32   85
``ff_1.08_85``      ff      bcs      1.08   85
``ff_1.32_-40``     ff      bcs      1.32   -40
``sf_1.08_-40``     sf      typ      1.08   -40
``sf_1.32_85``      sf      typ      1.32   85
``fs_1.08_-40``     fs      typ      1.08   -40
``fs_1.32_85``      fs      typ      1.32   85
``tt_1.08_-40``     tt      typ      1.08   -40
``tt_1.08_85``      tt      typ      1.08   85
``tt_1.32_-40``     tt      typ      1.32   -40
``tt_1.32_85``      tt      typ      1.32   85
``ss_1.08_85``      ss      wcs      1.08   85
``ss_1.32_-40``     ss      wcs      1.32   -40
``ff_1.08_-40``     ff      bcs      1.08   -40
``ss_bcs_1.08_-40`` ss      bcs      1.08   -40
``ff_wcs_1.32_85``  ff      wcs      1.32   85
=================== ======= ======== ====== ====

Results
-------

Each block bench ran once at each crossing. The convert bench ran at the 8 DC inputs at the four
crossings where the block benches come out worst: ``ss_1.08_85`` (gain and decision time),
``ff_1.08_85`` (gain with fast transistors), ``ff_1.32_-40`` (clock order) and
``ss_bcs_1.08_-40`` (phase margins and trip points). The figures are those that ``make
crossings`` printed, from the schematic with the extracted comparator pair. The start-up column
comes from ``signoff sim mk/crossings.toml startup --corner ...`` at the same 16 crossings, run
after the start-up bench went back to its bare current source on ibias (bias design notes).

======== ====================== ================================================ ==========
column   figure                 condition                                        limit
======== ====================== ================================================ ==========
trip hi  trip.hi_error_mv       worst of dvcm = -0.1, 0 and +0.1 V, no mismatch  +/-60 mV
trip lo  trip.lo_error_mv       as trip hi                                       +/-60 mV
decision decision.delay_ns      cload = 20f                                      3 ns
gain     gain.min_gain_db       least incremental gain over +/-0.5 V             60 dB min
settle   settle.error_mv                                                         1 mV
diff pm  stability.diff_pm_deg                                                   60 deg min
cm pm    stability.cm_pm_deg                                                     45 deg min
startup  startup.settle_us                                                       10 us
clock    clkgen.margin_ns                                                        0 ns min
code     convert.code_error_lsb worst of the 8 inputs                            2 LSB
power    convert.power_uw       worst of the 8 inputs                            240 uW
======== ====================== ================================================ ==========

The rows trip_hi and trip_lo judge abs(mean) + 3 sigma over 40 seeds, so the trip columns give
only the part that process, supply, temperature and common mode take. The specification states
the decision row at slow and power at tt, and both are shown here against those limits.

=================== ===== ===== ======== ===== ========= ===== ===== ======= ===== ===== =====
corner              trip  trip  decision gain  settle    diff  cm pm startup clock code  power
                    hi    lo                             pm
                    (mV)  (mV)  (ns)     (dB)  (mV)      (deg) (deg) (us)    (ns)  (LSB) (uW)
=================== ===== ===== ======== ===== ========= ===== ===== ======= ===== ===== =====
``ss_1.32_85``      12.3  -11   2.266    72.73 0.03778   74.99 83.86 1.49    1.005
``ff_1.08_85``      -10.3 9.64  2.034    66.63 0.01202   72.71 83.53 1.49    0.911 0     44.5
``ff_1.32_-40``     -15.8 15.3  1.521    76.2  0.00111   73.22 83.34 1.49    0.34  1     55.4
``sf_1.08_-40``     10.3  -9.37 2.09     73.55 4.963e-05 69.37 81.41 0       1
``sf_1.32_85``      12.3  -11   1.962    73.29 0.01996   74.4  83.93 1.49    0.753
``fs_1.08_-40``     -15.9 16.9  2.202    74.12 8.907e-05 71.34 82.35 1.49    1.01
``fs_1.32_85``      -6.66 6.16  2.07     73.79 0.02085   74.75 83.89 1.49    0.751
``tt_1.08_-40``     -10.3 9.39  2.13     73.99 8.628e-05 70.47 81.99 0.49    1.01
``tt_1.08_85``      10.4  -9.25 2.36     66.08 0.02207   72.95 83.36 1.49    1.268
``tt_1.32_-40``     -6.48 7.65  1.73     76.44 0.0002253 73.7  83.32 1.49    0.504
``tt_1.32_85``      6.5   -5.17 2.01     73.64 0.02075   74.6  83.92 1.49    0.754
``ss_1.08_85``      17.8  -18.7 2.753    65.29 0.04287   72.47 82.86 0.49    1.755 0     43.4
``ss_1.32_-40``     6.62  -5.54 1.99     76.61 0.001171  73.71 83.11 1.49    0.691
``ff_1.08_-40``     -19.6 18.8  1.83     73.73 0.001054  71.27 82.65 1.49    0.683
``ss_bcs_1.08_-40`` 27.2  -24.4 2.445    74.15 0.0003124 65.36 79.69 0       1.182 1     43.6
``ff_wcs_1.32_85``  -12.9 12.5  1.82     72.63 0.03455   75.47 84.06 1.49    0.69
=================== ===== ===== ======== ===== ========= ===== ===== ======= ===== ===== =====

Every run finished and printed its figures, and every crossing meets every row. The least gain is
65.29 dB, at ss, 1.08 V and 85 C, and every crossing at 1.08 V and 85 C keeps at least 65.2 dB:
the row gain_hot_low_supply, which the same command ran at every crossing with vdd = 1.08 V and
temp = 85 C, gave 65.25 dB with sf transistors, 66.59 dB with fs, 65.84 dB with ss against bcs
passives and 66.01 dB with ff against wcs passives. The decision time is longest at ss, 1.08 V,
85 C (2.75 ns), where the specification does not state the row. The converter's codes at the four
crossings match the ideal codes, apart from 1 LSB at -0.47168 V at ``ff_1.32_-40`` and
``ss_bcs_1.08_-40`` (code 15 against 14), the same error that tt gives. A startup figure of 0
means that every net was within 2% of its final value when the ramp ended.

Run times
~~~~~~~~~

Eight runs at once on the shared machine, from each run's log.

========= ==== ======== ========
bench     runs mean (s) most (s)
========= ==== ======== ========
trip      48   10       13
decision  16   15       22
gain      16   36       45
settle    16   109      129
stability 16   7        9
startup   19   108      133
clkgen    16   66       74
convert   32   362      544
========= ==== ======== ========

The start-up runs include tt, slow and fast. The convert runs shared the machine with the mismatch
samples that the row convert_mismatch adds at each corner named with ``--corner``.

Convert tolerance
-----------------

This section and the mismatch runs below were made with earlier circuits: the OTA before its
output branches went to 4 uA, the bias block with its 2u sink unit, and the comparator pair on
its schematic.

The convert bench runs under signoff's ``[spice] options``, method=gear and reltol=1e-4. A deck
can set its own tolerance with an ``.option reltol=1e-3`` line, because ngspice applies the last
.option line and signoff writes its own ahead of the deck. ``make reltol`` writes that line into
a copy of the convert deck (build/crossings/convert_loose.sp), together with a .control section
that lists the simulator options, and each of its logs shows reltol = 0.001 in force. Note that
ngspice's variable ``$reltol`` keeps the first value (1e-4), so it cannot show the tolerance that
applies.

The looser tolerance is not safe for this bench. Three of the 24 runs at 1e-3 stopped with
"Timestep too small", each a few ns after a rising clk edge (slow at +0.03418 V at 8.0037 us,
slow at +0.29004 V at 4.0037 us, fast at -0.47168 V at 10.003 us), and signoff voids such a run.
The 21 runs that finished gave the same codes as at 1e-4. The convert bench stays at 1e-4, and
every other convert figure in this document is taken at 1e-4.

====== ======== ===== ==== ===== ======= ===== ========= ========= ======== ========
corner vin      ideal code error code    error power     power     time     time
       (V)            1e-4 (LSB) 1e-3    (LSB) 1e-4 (uW) 1e-3 (uW) 1e-4 (s) 1e-3 (s)
====== ======== ===== ==== ===== ======= ===== ========= ========= ======== ========
tt     -0.47168 14    15   1     15      1     54.67     54.67     169      87
tt     -0.31348 95    95   0     95      0     54.66     54.66     170      86
tt     -0.13184 188   188  0     188     0     54.67     54.67     169      89
tt     -0.02051 245   245  0     245     0     54.67     54.67     173      84
tt     +0.03418 273   273  0     273     0     54.67     54.67     142      86
tt     +0.12207 318   318  0     318     0     54.67     54.67     142      86
tt     +0.29004 404   404  0     404     0     54.67     54.67     144      84
tt     +0.45605 489   489  0     489     0     54.67     54.67     144      85
slow   -0.47168 14    14   0     14      0     48.52     48.52     156      89
slow   -0.31348 95    95   0     95      0     48.51     48.51     154      89
slow   -0.13184 188   188  0     188     0     48.52     48.51     157      89
slow   -0.02051 245   245  0     245     0     48.52     48.51     157      89
slow   +0.03418 273   273  0     stopped       48.52               141      55
slow   +0.12207 318   318  0     318     0     48.51     48.51     144      89
slow   +0.29004 404   404  0     stopped       48.52               140      28
slow   +0.45605 489   489  0     489     0     48.52     48.52     143      88
fast   -0.47168 14    14   0     stopped       62.08               164      65
fast   -0.31348 95    95   0     95      0     62.09     62.09     164      87
fast   -0.13184 188   188  0     188     0     62.09     62.10     162      85
fast   -0.02051 245   245  0     245     0     62.09     62.10     163      82
fast   +0.03418 273   273  0     273     0     62.09     62.09     169      93
fast   +0.12207 318   318  0     318     0     62.09     62.09     169      89
fast   +0.29004 404   404  0     404     0     62.10     62.11     169      88
fast   +0.45605 489   489  0     489     0     62.09     62.10     170      90
====== ======== ===== ==== ===== ======= ===== ========= ========= ======== ========

A stopped run's time is the time until it stopped. The mean time per run was 157, 149 and 166 s
at 1e-4 (tt, slow, fast) and 86, 89 and 88 s at 1e-3 over the runs that finished, with four runs
at once.

Mismatch
--------

Mismatch runs draw the kit's mismatch models with signoff's fixed seeds (1 to N), on the
schematic.

Clock order
~~~~~~~~~~~

The clkgen bench ran with 20 seeds at fast, as the row clock_order is judged, and at
``ff_1.32_-40``, the crossing with the least margin. In every seed the least margin is p1e off to
p1 off at the falling clk edge, as without mismatch.

==== ===== ===============
seed fast  ``ff_1.32_-40``
     (ns)  (ns)
==== ===== ===============
1    0.571 0.352
2    0.562 0.345
3    0.589 0.372
4    0.556 0.323
5    0.551 0.335
6    0.553 0.337
7    0.54  0.329
8    0.564 0.345
9    0.577 0.337
10   0.577 0.358
11   0.54  0.328
12   0.524 0.311
13   0.56  0.34
14   0.54  0.328
15   0.528 0.314
16   0.543 0.328
17   0.519 0.306
18   0.548 0.335
19   0.539 0.316
20   0.56  0.346
==== ===== ===============

=============== ======== ========= ======== ================ =================
corner          mean     sigma     least    mean - 3 sigma   without mismatch
                (ns)     (ns)      (ns)     (ns)             (ns)
=============== ======== ========= ======== ================ =================
fast            0.5521   0.0185    0.519    0.4965           0.555
``ff_1.32_-40`` 0.3343   0.0163    0.306    0.2852           0.339
=============== ======== ========= ======== ================ =================

Mismatch leaves the clock order with margin at both: mean - 3 sigma stays above zero, at
0.285 ns at ``ff_1.32_-40``. The same 20 seeds at fast gave the same margins in two separate
runs. A run took 36 s on average and 41 s at most, with four runs at once.

Converter
~~~~~~~~~

The convert bench ran with 3 seeds at tt and at slow, at the 8 DC inputs, with reltol=1e-4. The
table gives each code with its error against the ideal code in LSB.

====== ======== ===== ======== ======== ======== =====
corner vin      ideal seed 1   seed 2   seed 3   worst
       (V)                                       (LSB)
====== ======== ===== ======== ======== ======== =====
tt     -0.47168 14    15 (+1)  18 (+4)  12 (-2)  4
tt     -0.31348 95    96 (+1)  99 (+4)  92 (-3)  4
tt     -0.13184 188   189 (+1) 192 (+4) 185 (-3) 4
tt     -0.02051 245   245 (+0) 249 (+4) 242 (-3) 4
tt     +0.03418 273   273 (+0) 277 (+4) 270 (-3) 4
tt     +0.12207 318   319 (+1) 322 (+4) 315 (-3) 4
tt     +0.29004 404   404 (+0) 407 (+3) 401 (-3) 3
tt     +0.45605 489   489 (+0) 492 (+3) 486 (-3) 3
slow   -0.47168 14    15 (+1)  18 (+4)  12 (-2)  4
slow   -0.31348 95    96 (+1)  99 (+4)  92 (-3)  4
slow   -0.13184 188   189 (+1) 192 (+4) 185 (-3) 4
slow   -0.02051 245   246 (+1) 249 (+4) 242 (-3) 4
slow   +0.03418 273   274 (+1) 277 (+4) 270 (-3) 4
slow   +0.12207 318   318 (+0) 322 (+4) 315 (-3) 4
slow   +0.29004 404   405 (+1) 408 (+4) 401 (-3) 4
slow   +0.45605 489   489 (+0) 493 (+4) 486 (-3) 4
====== ======== ===== ======== ======== ======== =====

====== ==== ============ ==========
corner seed code error   power
            (LSB)        (uW)
====== ==== ============ ==========
tt     1    +0 to +1     57.09
tt     2    +3 to +4     56.67
tt     3    -3 to -2     54.66
slow   1    +0 to +1     51.16
slow   2    +4           50.72
slow   3    -3 to -2     48.55
====== ==== ============ ==========

Mismatch takes the code error to 4 LSB at tt and at slow, twice the 2 LSB of the rows convert_tt
and convert, which are judged without mismatch. 16 of the 24 runs at each corner are more than
1 LSB off. The error of a seed is nearly the same at every input, so mismatch shifts the whole
transfer curve (an offset of up to about 8 mV at the input) rather than bending it. The summing
nodes are reset to vtop, so the stage does not cancel the OTA's offset. Three seeds give no useful
sigma, and the convert rows are judged only without mismatch, but with mismatch the converter does
not keep its codes within 2 LSB. This is kept as the row convert_mismatch (3 seeds at tt, one
mid-scale input), which CI runs. These runs used the OTA sizes before the earlier of two later
resizes. The first enlarged the input pair and sinks, after which the row is met (converter offset
design notes), and the mismatch runs of this document were not repeated after either. Power moves by
2.4 uW at tt and 2.6 uW at slow between seeds. Each
run took 171 s at tt and 174 s at slow on average, with four runs at once.

Commands
--------

Each target prints its table and leaves its runs and the printed figures (spec/values.csv and each
run's log) under build/crossings. ``signoff sim`` exits non-zero whenever a row misses or has no
figure (agree has no model yet), so the targets go on past it, and scripts/crossings.py fails on
every run that printed no figures or whose transient stopped. Every target runs four simulations
at once unless JOBS says otherwise (the crossings above ran with JOBS=8).

========================= =================================================================
target                    runs
========================= =================================================================
``make reltol``           ``signoff sim mk/crossings.toml convert_loose --corner C --at
                          vin=...`` and ``signoff sim mk/crossings.toml convert --corner C``,
                          for C = tt, slow and fast
``make crossings``        ``signoff sim mk/crossings.toml trip --corner X --samples 0 --at
                          dvcm=-0.1,0,0.1``, then ``... decision gain settle stability startup
                          clkgen --corner X``, then ``... convert --corner
                          ss_1.08_85,ff_1.08_85,ff_1.32_-40,ss_bcs_1.08_-40``, where X lists
                          the 16 crossings
``make mismatch-clock``   ``signoff sim mk/crossings.toml clkgen --corner fast,ff_1.32_-40
                          --samples 20``
``make mismatch-convert`` ``signoff sim mk/crossings.toml convert_seeded --corner tt,slow
                          --samples 3 --at vin=...``
========================= =================================================================

convert_seeded is the convert deck under a name that no row uses, so that ``--samples`` runs the
seeds alone and not the plain rows as well.

Not run
-------

Mismatch at the crossings apart from the clock order at ``ff_1.32_-40``, the convert bench at the
twelve other crossings, more than 3 convert seeds, the mismatch and tolerance runs with the
present circuits, an extracted layout of any block but the comparator pair, and any model figure.
