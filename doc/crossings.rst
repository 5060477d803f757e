Crossings and mismatch
======================

The sign-off corners move process, supply and temperature together. slow is ss transistors with
worst-case passives at 1.08 V and -40 C, and fast is ff transistors with best-case passives at
1.32 V and 85 C. The specification's ranges (1.08 to 1.32 V, -40 to 85 C) also allow the other
pairings, and the passives need not follow the transistors. The runs below take every block bench
and the convert bench to those crossings, run mismatch where matching sets a margin, and test a
looser simulator tolerance for the convert bench. They run outside CI.

Every figure here comes from the schematic, run before the comparator pair was drawn, with the
pair's estimated wire loads already removed. None comes from an extracted layout or from the
model. The runs also predate the OTA's larger input pair and sinks (OTA document); with the present
sizes only the stability bench was repeated at all nine crossings, and the other block benches at
the sign-off corners (converter offset design notes).

Crossings
---------

mk/crossings.toml includes signoff/weytrip.toml and adds the crossings as corners, so each run is
a ``signoff sim`` of the project's own benches and rows. CI runs only the configurations in
signoff/, so these corners never enter a sign-off run. Passives means res, cap and hbt together.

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
``ss_bcs_1.08_-40`` ss      bcs      1.08   -40
``ff_wcs_1.32_85``  ff      wcs      1.32   85
=================== ======= ======== ====== ====

Results
-------

Each block bench ran once at each crossing. The convert bench ran at the 8 DC inputs at the three
crossings where the block benches come out worst: ``ff_1.08_85`` (gain), ``ff_1.32_-40`` (clock
order and start-up) and ``ss_bcs_1.08_-40`` (decision time, phase margins and trip points). The
figures are those that ``make crossings`` printed, from the schematic.

======== ====================== ================================================ ==========
column   figure                 condition                                        limit
======== ====================== ================================================ ==========
trip hi  trip.hi_error_mv       worst of dvcm = -0.1, 0 and +0.1 V, no mismatch  +/-60 mV
trip lo  trip.lo_error_mv       as trip hi                                       +/-60 mV
decision decision.delay_ns      cload = 20f                                      3 ns
gain     gain.min_gain_db                                                        60 dB min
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
``ss_1.32_85``      9.72  -10.2 1.825    67.39 0.002207  74.34 80.11 1.49    1.004
``ff_1.08_85``      -3.58 4.05  1.68     56.85 0.004502  73.1  79.33 1.49    0.909 0     49.5
``ff_1.32_-40``     -13.7 13.3  1.26     69.96 0.002413  73.2  78.63 2.49    0.339 1     61.6
``sf_1.08_-40``     2.36  -3.77 1.77     66.77 0.0005972 69.85 77.26 1.49    0.998
``sf_1.32_85``      10.6  -11.1 1.58     67.11 0.0002088 73.88 79.91 1.49    0.751
``fs_1.08_-40``     -13.6 13.1  1.88     67.3  0.0006492 71.78 78.05 1.49    1.007
``fs_1.32_85``      -1.98 2.45  1.69     67.61 0.0002367 74.43 79.95 1.49    0.75
``ss_bcs_1.08_-40`` 14.6  -16   2.1      67.33 0.0003399 66.42 75.55 1.49    1.181 1     48.5
``ff_wcs_1.32_85``  -6.43 6.89  1.5      67.54 0.001439  74.91 80.31 1.49    0.689
=================== ===== ===== ======== ===== ========= ===== ===== ======= ===== ===== =====

Every run finished and printed its figures, so no block stops working at any crossing. The
converter's codes at the three crossings match the ideal codes, apart from 1 LSB at -0.47168 V at
``ff_1.32_-40`` and ``ss_bcs_1.08_-40`` (code 15 against 14), the same error that tt gives.

Miss: gain at ff, 1.08 V, 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row gain is missed at ``ff_1.08_85``, with gain.min_gain_db = 56.854 dB against its 60 dB. It
is the only row that a crossing misses. The gain bench printed there
(build/crossings/blocks/spec/gain/ff_1.08_85/run.log):

======================= ============== ===================
figure                  ``ff_1.08_85`` ``ss_bcs_1.08_-40``
======================= ============== ===================
upper_end_db (dB)       56.854         67.561
middle_db (dB)          67.794         69.518
lower_end_db (dB)       62.054         67.329
output_cm (V)           0.56045        0.54986
source_vsd_top (V)      0.14796        0.11545
pcascode_vsd_top (V)    0.088827       0.17011
ncascode_vds_bottom (V) 0.11856        0.1637
sink_vds_bottom (V)     0.19109        0.13649
======================= ============== ===================

The gain drops at the upper end of the swing, with outp near 0.81 V, where the PMOS cascode on the
outp side has 89 mV across it. The lower end loses 5 dB as well, with 119 mV across the NMOS cascode. Every
other crossing keeps at least 0.113 V on each device of the stack at both ends of the swing. At
the same crossing the convert bench gave the ideal code at all 8 inputs, so the lost gain does not
move a code there.

The upper end is the first level of the gain bench's staircase, which it read after four idle
cycles, and the output common mode was still settling then (0.594 V against 0.559 V settled), so
outp stood 35 mV higher than it does in operation. The gain bench now runs ten idle cycles first,
and the same crossing gives 62.02 dB at the upper end and 62.06 dB at the lower end, with 0.151 V
across the PMOS source and 0.120 V across the cascode. Rerun with ``signoff sim mk/crossings.toml
gain`` (schematic), the nine crossings give:

=================== ==========
corner              gain (dB)
=================== ==========
``ss_1.32_85``      68.71
``ff_1.08_85``      62.02
``ff_1.32_-40``     69.96
``sf_1.08_-40``     66.77
``sf_1.32_85``      68.25
``fs_1.08_-40``     67.30
``fs_1.32_85``      68.84
``ss_bcs_1.08_-40`` 67.33
``ff_wcs_1.32_85``  68.62
=================== ==========

At 1.08 V and 85 C the other processes give 62.10 dB (ss), 61.62 dB (sf) and 62.27 dB (fs). The
case is kept as the row gain_low_supply (ff, 1.08 V, 85 C), which CI runs. The design notes of the
OTA record the two circuit changes tried before the bench was found at fault.

Run times
~~~~~~~~~

Four runs at once on the shared machine, from each run's log.

========= ==== ======== ========
bench     runs mean (s) most (s)
========= ==== ======== ========
trip      27   5        6
decision  9    6        8
gain      9    11       12
settle    9    47       50
stability 9    2        4
startup   9    51       56
clkgen    9    36       39
convert   24   157      167
========= ==== ======== ========

Convert tolerance
-----------------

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
mid-scale input), which CI runs. These runs used the earlier OTA sizes. The OTA's input pair and
sinks were enlarged afterwards, and the row is now met (converter offset design notes); the
crossings and the mismatch runs of this document were not repeated with the present sizes. Power moves by
2.4 uW at tt and 2.6 uW at slow between seeds. Each
run took 171 s at tt and 174 s at slow on average, with four runs at once.

Commands
--------

Each target prints its table and leaves its runs and the printed figures (spec/values.csv and each
run's log) under build/crossings. ``signoff sim`` exits non-zero whenever a row misses or has no
figure (agree has no model yet), so the targets go on past it, and scripts/crossings.py fails on
every run that printed no figures. Every target runs four simulations at once (JOBS).

========================= =================================================================
target                    runs
========================= =================================================================
``make reltol``           ``signoff sim mk/crossings.toml convert_loose --corner C --at
                          vin=...`` and ``signoff sim mk/crossings.toml convert --corner C``,
                          for C = tt, slow and fast
``make crossings``        ``signoff sim mk/crossings.toml trip --corner X --samples 0 --at
                          dvcm=-0.1,0,0.1``, then ``... decision gain settle stability startup
                          clkgen --corner X``, then ``... convert --corner
                          ff_1.08_85,ff_1.32_-40,ss_bcs_1.08_-40``, where X lists the nine
                          crossings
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
six other crossings, more than 3 convert seeds, and any extracted layout or model figure.
