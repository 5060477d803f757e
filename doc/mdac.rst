MDAC
====

The mdac is the switched-capacitor network of the 1.5-bit stage. It holds two capacitor banks, A
and B, that take turns around the OTA: one bank amplifies the residue while the other samples it.
Each bank has, on each side, a sampling capacitor Cs of 0.5 pF split into two halves and a
feedback capacitor Cf of 0.5 pF, all built from cap_cmim units of 250 fF. The switches are
bottom-plate switches. The top plates go to vtop (about 0.2 V, the OTA input common mode) while
a bank samples and to the summing nodes sump and sumn while it amplifies, and each top plate
opens before its bottom plates so that the sample is taken on the top plate alone.

Operation
---------

In the amplify phase the Cf bottom plates are on the OTA outputs and the Cs bottom plates are
switched to the references that the stage digit selects, so the differential output is

    outp - outn = 2 (v_sampled) - d VREF, with d = -1, 0 or +1 and VREF = vrefp - vrefn.

The two Cs halves of a side go to the same reference for d = +1 or -1, and one to each reference
for d = 0, so d = 0 needs no mid-level reference.

===== ===== ===== ========================== ==========================
digit dp    dn    p side, Cs halves 1 and 2  n side, Cs halves 1 and 2
===== ===== ===== ========================== ==========================
+1    1     0     vrefp, vrefp               vrefn, vrefn
0     0     0     vrefp, vrefn               vrefp, vrefn
-1    0     1     vrefn, vrefn               vrefp, vrefp
===== ===== ===== ========================== ==========================

Only bank A has input switches. In the first cycle of a conversion bank A samples vinp and vinn
in phase 1 (in_a asserted), with its top plates on vtop through p1e, so the input is sampled when
p1e falls. In the phase 2 that follows (hold asserted) both its Cs and its Cf are fed back, which
puts the sampled input on the OTA outputs at unity gain. In the second cycle bank A amplifies its
own held charge, so the input is sampled once. From then on the bank that amplifies (amp_a
asserted for A) has its top plates on the summing nodes, and the other bank has its top plates on
vtop and all its bottom plates on the OTA outputs, where it samples the residue until p2e falls.
The Cf bottom plates of both banks are on the outputs in every phase 2.

Gate logic
----------

Each select is held by a latch that is transparent while the phase that it gates is low: in_a by
p1, and amp_a, hold, dp and dn by p2. A select that changes after the falling clk edge is thus
taken up before p2 rises, and cannot cut a phase short. The gate nets of the switches are:

============ ===================================== =====================================
gate net     asserted when                         switches
============ ===================================== =====================================
a_vtop       p1e and in_a, or p2e and not amp_a    bank A top plates to vtop
a_sum        p2 and amp_a                          bank A top plates to sump, sumn
a_in         p1 and in_a                           bank A bottom plates to vinp, vinn
a_out        p2l and not a_dac                     bank A Cs halves to outp, outn
a_dac        amp_a and not hold (static)           enables the bank A reference gates
a_pos ...    p2 and a_dac and dp (and so on)       bank A Cs halves to vrefp or vrefn
b_vtop       p2e and amp_a                         bank B top plates to vtop
b_sum        p2 and not amp_a                      bank B top plates to sump, sumn
b_out        p2l and not b_dac                     bank B Cs halves to outp, outn
b_dac        not amp_a and not hold (static)       enables the bank B reference gates
f_out        p2l                                   Cf of both banks to outp, outn
============ ===================================== =====================================

p2l is p2 with its falling edge delayed by a weak inverter on 10 fF (M233, C21). The bottom plates
of the amplifying and the sampling bank therefore open after their top plates, so a held charge is
not disturbed when phase 2 ends. p2l falls 0.6 to 1.4 ns after p2 and at least 1.1 ns before p1
or p1e rises (clock generator bench, see its document).

M231 and M232 hold the summing nodes at vtop in phase 1, when no bank is on them.

Ports
-----

========== ========= ==================================================================
port       direction description
========== ========= ==================================================================
vdda, vss  supply    1.08 to 1.32 V
vinp, vinn input     input, through the 500 ohm source of the bench
vrefp      input     VCM + 0.25 V
vrefn      input     VCM - 0.25 V
vtop       input     top-plate level, about 0.2 V, from the bias block
sump, sumn inout     summing nodes, to the OTA inputs (sumn to inp, sump to inn)
outp, outn inout     OTA outputs
p1, p1e    input     phase 1 and its early copy, from the clock generator
p2, p2e    input     phase 2 and its early copy
amp_a      input     bank A amplifies (1) or samples (0) in the next phase 2
in_a       input     bank A samples the input in the next phase 1
hold       input     the next phase 2 holds the input with both caps fed back
dp, dn     input     stage digit, +1 for dp, -1 for dn, 0 for neither
========== ========= ==================================================================

The selects come from the sequencer's drivers, which change them within 2 ns of the falling clk
edge.

Devices
-------

Every device carries the reason for its size beside it in xschem/mdac.sch. The groups are:

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 5 31

   * - devices
     - type
     - W / L
     - ng
     - purpose
   * - C1 to C16
     - cap_cmim
     - 12.86u x 12.86u
     -
     - 250 fF units, per bank and side two Cs halves and two units of Cf
   * - M171, M189, M207, M219
     - nmos
     - 4u / 0.13u
     - 2
     - top plate to vtop
   * - M172, M190, M208, M220
     - nmos
     - 4u / 0.13u
     - 2
     - top plate to summing node
   * - M173 to M176, M191 to M194, M209, M210, M221, M222
     - nmos, pmos
     - 4u, 6u / 0.3u
     - 2
     - Cf input and output gates
   * - M177 to M180, M183 to M186, M195 to M198, M201 to M204, M211, M212, M215, M216, M223, M224, M227, M228
     - nmos, pmos
     - 2u, 3u / 0.3u
     - 1
     - Cs half input and output gates
   * - M181, M187, M199, M205, M213, M217, M225, M229
     - pmos
     - 3u / 0.13u
     - 1
     - Cs half to vrefp
   * - M182, M188, M200, M206, M214, M218, M226, M230
     - nmos
     - 1.5u / 0.13u
     - 1
     - Cs half to vrefn
   * - M231, M232
     - nmos
     - 1u / 0.13u
     - 1
     - summing node reset
   * - M1 to M44
     - nmos, pmos
     - 0.3u to 0.6u / 0.13u
     - 1
     - phase inverters and the five select latches
   * - M45 to M170
     - nmos, pmos
     - 0.3u to 2u / 0.13u
     - 1
     - gate logic and drivers of both banks
   * - M233 to M242, C21
     - nmos, pmos, cap_cmim
     - 0.3u to 1.2u / 0.13u, M233 and M234 l=1u, C21 2.6u x 2.6u
     - 1
     - late phase 2 (p2l)
   * - C17 to C20
     - capa
     - 5 fF
     -
     - wire loads of a_in, a_in_b, f_out and f_out_b

The switch sizes come from the conductance sweep described in MDAC switches. In the gate logic a
series stack is as many times the minimum width as it has devices, an inverter's PMOS is twice its
NMOS, and the last inverter of a gate net is sized for the switch gates that it drives (16u of NMOS and
24u of PMOS on a_in and a_in_b, the largest). The wires of the summing nodes and outputs are
counted at the top level (5 fF and 10 fF).

Settling
--------

The settle bench (benches/settle.sp) simulates the whole analog core of the top level: mdac, OTA,
clock generator, bias block and comparator pair. The comparators and the sampling bank are the
OTA's load, as in a conversion. The sources ramp up from zero over 1 us (uic) and the clock is
held high through the ramp. Four cycles of sample and hold follow, at 1 MHz with 1 ns edges
through 50 ohm, with the input at +0.5 V differential through 500 ohm on each side and the
selects through 1 kOhm, 1 ns after each falling clk edge. Then one phase 1 resets the OTA, and
the amplify phase with d = +1 is held for 5 us.

A full-scale input gives the largest residue that the converter makes, 2 (0.5 V) - 0.5 V = 0.5 V,
and the output steps from the reset level (0 V differential) to it. The stage is symmetric, so a
negative input gives the mirrored step. settle.error_mv is the residue 400 ns after p2 rises minus
the residue 4.98 us after p2 rises. It is taken from the difference vector, because ngspice keeps
only seven digits of a measure, and it is printed in mV although its values are microvolts.

All figures come from the schematic, from the settle runs of the clean-clone sign-off run of
commit d37f0aa that the README reports.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
held input (mV)                     499.82       499.86       499.74
residue after 5 us (mV)             499.13       499.53       500.21
2 x held - VREF (mV)                499.64       499.72       499.49
time to within 1 mV of final (ns)   201.2        179.4        214.5
settle.error_mv at 400 ns (mV)      0.0051       0.0011       0.0073
time per run (s)                    92           92           90
=================================== ============ ============ ============

The residue is within 1 mV of its final value about 200 ns into the amplify phase, so the read at
400 ns leaves about twice the time needed. The OTA's output branches carry 4 uA (residue amplifier
document, section Signal path), which slows the step by 7 to 11 ns against the 6 uA of the
earlier sizes (191.9, 172.4 and 204.1 ns), and with the sizes before those, 144.1, 130.6 and
151.7 ns. The time per run comes from the sign-off run, with eight simulations at once.

The residue differs from twice the held input by -0.51 mV at tt, -0.19 mV at slow and +0.73 mV at
fast, which is under 0.4 LSB. That static error is not part of the settle row.

With the earlier OTA sizes the same bench was run once outside CI with ``--at vin=-0.5`` at tt,
which gave the mirror of the positive step (0.00058 mV, 144.1 ns to within 1 mV), and at two
crossings of the specification's ranges: slow at 85 C (0.0018 mV, 181.5 ns) and fast at 1.08 V
(0.0046 mV, 153.3 ns). Each run took 52 to 56 s.

The settle bench at the crossings of the specification's ranges, including passives at the
opposite corner, is in the crossings document. The
converter with mismatch is in the crossings document and in the converter offset design notes.

Stage gain and DAC step
-----------------------

The residue bench (benches/residue.sp) measures the stage as the model describes it,

    r = G v - d D VREF + Vos, with VREF = 0.5 V,

where v is the differential stage input, d the digit, r the differential residue, G the stage gain
(2 for ideal capacitors and an infinite OTA gain), D the DAC step (1 ideally) and Vos the stage
offset. It holds the same analog core as the settle bench, with the same power-up, the input
through 500 ohm, the clock through 50 ohm and the selects through 1 kOhm, 1 ns after each falling
clk edge. The references come straight from the bench sources, as in the trip bench, because
through 10 ohm with 1 pF, as in the settle bench, 2 of 10 mismatch samples at slow stopped with
"timestep too small" at vrefp as the comparators decided. The time step is limited to 2 ns, as in
the settle and convert benches. With 5 ns, 2 of 10 mismatch samples at tt stopped in the same way
at ibias.

The output common mode of the OTA starts about 0.37 V below its final level at fast and halves in
each clock cycle, and it takes the OTA's gain with it. In trial runs of a six-phase chain at fast,
a chain that started after three cycles gave a G 0.11% higher than one that started after six,
and after four cycles 0.02%. Four cycles of sample and hold therefore come first. The fourth hold
starts a chain of three amplify phases, in which each phase takes the previous residue as its
input. Bank A then samples and holds a second input, and a second chain follows. The digits are
fixed in the deck, chosen with G = 2 so that the inputs come near the edges of the digit ranges
while staying inside them for offsets up to about 20 mV:

=============== ====== ===== ===============
clk falls (us)  bank   digit ideal input (V)
=============== ====== ===== ===============
5.5             A      -1    -0.14
6.5             B      0     +0.22
7.5             A      +1    +0.44
9.5             A      +1    +0.14
10.5            B      0     -0.22
11.5            A      -1    -0.44
=============== ====== ===== ===============

Each of these amplify phases gives one point. r is outp - outn 400 ns after p2 rises, and v is the
output that the previous phase 2 left when p2e fell, which is what the sampling bank took. For the
first phase of a chain, v is vinp - vinn when p1e fell before the hold. The output during the hold
is not used, because it carries the OTA offset and the held charge does not. With the hold output
as v, the first point of each chain lay 5.6 mV off the line of the other four in a trial run of
one mismatch sample at tt. The deck writes residue.raw with the residue, the input, p1e, p2, p2e and the
selects hold, dp and dn, and weytrip/residue.py, the bench's post script, reads it and fits G, D
and Vos by least squares over the points whose input lies in its digit's range:

===== ==================
digit inputs used (V)
===== ==================
+1    0 to +0.5
0     -0.25 to +0.25
-1    -0.5 to 0
===== ==================

Outside these ranges the ideal residue leaves +/-0.5 V, where the OTA clips. The script fails when fewer than four points
lie in range, when they hold one digit only, when dp and dn are both asserted in an amplify phase,
and when the raw file is missing or cannot be read. Its tests (tests/test_residue.py) recover a
synthetic line to 1e-6. An ideal line evaluated for every digit over the whole input range and
clipped at +/-0.55 V still gives G = 2, while a fit over all of its points gives 1.19.

========================= ============================================================
figure                    meaning
========================= ============================================================
residue.gain              G
residue.dac_step          D
residue.offset_mv         Vos (mV)
residue.points            points in range, used by the fit
residue.fit_error_mv      largest distance of a point from the fitted line (mV)
========================= ============================================================

``make residue CORNER=tt`` runs the bench by hand and prints the points and the fit. The figures
below come from ``signoff sim signoff/weytrip.toml residue --corner tt,slow,fast -j 3``, with
the schematic blocks at their present sizes and the extracted comparator pair, without mismatch.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
G                                   1.9985       1.9988       2.0011
D                                   0.99964      0.99961      0.99989
Vos (mV)                            +0.001       -0.000       -0.045
points                              6            6            6
fit error (mV)                      0.091        0.061        0.250
time per run (s)                    172          177          173
=================================== ============ ============ ============

G is 0.06 to 0.08% below 2 at tt and slow. At fast it is 0.05% above 2, and the points scatter
by up to 0.25 mV about the fitted line, against 0.09 mV at tt. The times per run are those of
the run folders, three runs at once on the machine of the README's latest CI run, which ran
slower than the earlier one (README). A run at tt alone on one thread (``make residue
CORNER=tt``, with the earlier OTA sizes) took 98 s, about 9 s for each of the eleven clock cycles.
Six in ten time points fall within 100 ns after a clk edge, where the clock generator, the select
latches and the comparators switch, and the rest are the 2 ns steps between. The first four
cycles only let the common mode settle.

.. image:: img/residue_settling.png

doc/img/residue_settling.png is drawn by ``make plot-settling`` from a run at tt. It shows the
residue of the six amplify phases against the time since p2 rose, and its distance from the
last value of the phase (10 ns before p2e falls, or the end of the run for the last phase), with
the read instant at 400 ns marked.

Mismatch
~~~~~~~~

``make residue-mismatch`` runs the bench with 10 fixed mismatch seeds at tt and at slow (``signoff
sim signoff/weytrip.toml residue --corner tt,slow --samples 10``) and prints each seed's fit and
the spread. The figures come from the schematic blocks with the extracted comparator pair, with
the OTA and bias block as they were before the OTA's output branches went to 4 uA and the bias
block took its present unit devices. They were not run again since.

======= ===== ======= ======= ======= ======= ========= ========= ==============
corner  seeds mean G  sigma G mean D  sigma D mean Vos  sigma Vos largest fit
                                              (mV)      (mV)      error (mV)
======= ===== ======= ======= ======= ======= ========= ========= ==============
tt      10    1.99764 0.00044 0.99900 0.00039 -1.56     3.34      0.91
slow    8     1.99791 0.00050 0.99900 0.00042 -1.30     3.60      0.80
======= ===== ======= ======= ======= ======= ========= ========= ==============

At slow, seeds 4 and 6 stopped with "timestep too small" at ibias, 6.0 us into the run, so the
target's table step failed and the slow line above is taken from the other eight seeds' post
logs. With the earlier OTA sizes all 20 runs finished (sigma G 0.00042 and 0.00043, sigma Vos
5.03 and 5.10 mV). The bench's robustness under mismatch at slow is therefore not settled. The
nominal runs and the model's fixed draw (seed 7, the same draw as seed 7 here) finish at every
corner.

Vos ranges from -7.2 to +3.8 mV at tt and from -6.8 to +3.5 mV at slow, with every point in range
in every seed that finished. The stage does not cancel its offset, so this spread moves the codes
of a whole conversion (converter offset design notes). The scatter about the fitted line grows
with the offset. With the earlier sizes, in the two seeds with the largest offsets, the points
that bank B amplifies lay on one side of the line and the first point of each chain, amplified
from the sampled input, on the other, so the offset differs slightly between the paths through
the stage. The 22 runs (two of them nominal) took 7.7 minutes with six at once.

Limits of G and D
~~~~~~~~~~~~~~~~~

The rows residue_gain and residue_dac_step hold G from 1.99 to 2.01 and D from 0.995 to 1.005 at
every corner. Both limits come from the SNDR budget, through the real-number model (model
document). ``make stage-budget NOISE_INPUT_UV=99.45 NOISE_RESIDUE_UV=298`` runs the model on the
-1 dBFS sine with ideal comparators and no offset, with the noise estimate of the fast corner (the
largest of the three, from the model bench), and moves G or D alone. Each value runs with three
noise seeds, and the least SNDR is given:

===== ============ ===== ============
G     SNDR (dB)    D     SNDR (dB)
===== ============ ===== ============
1.980 49.93        0.980 54.52
1.985 51.31        0.990 54.52
1.990 52.68        0.995 54.41
1.995 53.90        1.000 54.41
2.000 54.41        1.005 54.39
2.005 53.98        1.010 54.34
2.010 52.74        1.020 54.24
2.015 51.13
2.020 49.61
===== ============ ===== ============

A stage gain away from 2 bends the transfer curve at every major transition, and the SNDR falls
by about 1.5 dB for each further 0.25% once G is 0.5% off. At G = 1.99 and 2.01 the model gives
52.7 dB, which leaves 0.7 dB of the specification's 52 dB for the comparators' trip errors, the
stage offset and the error of the noise estimate. D scales the converter's full scale rather than
bending the curve, so the SNDR moves by less than 0.3 dB over +/-2%. Its limit comes from the
full scale instead: a D off by 0.5% moves the code of the largest input of the convert rows
(0.456 V) by 1.2 LSB, within their 2 LSB.

Not run: an extracted layout of the MDAC, which stays a schematic.
