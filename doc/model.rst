Real-number model
=================

The model is the residue stage in real numbers, wrapped around the sequencer's own RTL and
compiled with Verilator. The stage (model/stage.sv) gives dhi and dlo to the sequencer, and the
sequencer's selects drive the stage, so a slip in the select logic shows in the model as it does
on transistors. weytrip_model.sv wires the two together. The model serves the records that are
too long for transistors: the SNDR of a -1 dBFS sine over 4096 conversions, and DNL and INL from a
ramp.

Stage
-----

Each event follows the clock plan of the transistor circuit:

============================ ==============================================================
event                        model
============================ ==============================================================
clk falls, in_a asserted     bank A takes vin plus the input sampling noise (p1e falls here)
end of phase 2 (clk rises)   the residue of this phase 2 is taken by the other bank and by
                             both comparators, dhi = r > trip hi, dlo = r > trip lo
phase 2 with hold            r = h v(A), the held input at the OTA's closed-loop gain h
phase 2 otherwise            r = G v - s D VREF + Vos + n, with v the amplifying bank's charge
============================ ==============================================================

The amplifying bank is A when amp_a is asserted and B otherwise, s is +1 with dp, -1 with dn and
0 with neither, and dp with dn together is counted as an error (select_error). The residue is
clipped at +/-0.6 V, a little beyond the +/-0.5 V over which the gain bench measures the OTA.
Because bank A amplifies its own held charge in cycle 2, the input is sampled once, and the hold
output feeds only the first decision.

Parameters
----------

At each corner the model takes its parameters from block runs of that corner, made by the same
command that runs the model:

=============== ================================ =========================================
parameter       block run                        use
=============== ================================ =========================================
trip hi, lo     trip bench, dvcm = 0             comparator thresholds +/-125 mV plus the
                                                 trip errors
h               gain bench, least gain A         h = 1 / (1 + 1/(0.9 A)), hold feedback
                                                 factor 0.9
G, D, Vos       residue bench and its fit        stage gain, DAC step and offset
n               noise bench (.noise) and kT/C    residue noise, see below
=============== ================================ =========================================

The trip, gain and residue runs of the SNDR model draw one sample of the kit's mismatch models,
with the fixed seed 7, so that the figure is that of one die and G carries the spread of the
capacitor ratio. The noise run is nominal.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the model's
noise is an estimate. The input gets 2kT/C once, with C = 1 pF per side (Cs and Cf of bank A).
Each residue gets the OTA's output noise in the amplify configuration, integrated by .noise over
frequency, together with 2kT/C of the bank that samples it. Draws come from a fixed-seed
generator in the stage, so each run repeats.

SNDR and linearity
------------------

The SNDR record is 4096 conversions of a -1 dBFS sine with 401 cycles in the record, so the
sampling is coherent and no window is used. weytrip/spectrum.py takes the SNDR as the power of
the signal bin against that of every other bin but DC. DNL and INL come from the code histogram of
a linear ramp of 65536 conversions that runs slightly beyond the full scale; INL is taken at code
centres with an end-point line.

Results
-------

The model bench of the sign-off configuration (``signoff run``, command bench model, one run a
corner) gave, in the clean-clone CI run of commit d37f0aa (the time per run is that of the command
bench's folder, its four decks in parallel):

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
model.sndr_db (dB)                  54.54        54.68        54.32
trip errors hi, lo (mV)             -8.4, +5.8   +1.0, -9.4   -5.3, +1.2
least OTA gain (dB)                 73.7         73.7         73.5
G                                   1.99808      1.99844      2.00148
D                                   0.99940      0.99938      0.99975
Vos (mV)                            0.63         0.78         0.64
OTA output noise, .noise (uV rms)   226          199          263
input noise, 2kT/C (uV rms)         91           80           99
residue noise (uV rms)              244          215          281
time per run (s)                    163          164          160
=================================== ============ ============ ============

The block figures are those of the die drawn with seed 7. The SNDR meets the specification's 52 dB
and its 54 dB stretch at every corner, 0.2 to 0.6 dB below an ideal 9-bit quantiser (54.9 dB at -1
dBFS), most of it from the estimated noise. In the run of commit 30b70b6, before the OTA's output
stacks were redesigned, the least OTA gain of this die was 68.5 to 69.4 dB, the residue noise 227
to 298 uV and the SNDR 54.40, 54.47 and 54.37 dB. ``make model-plots``, run by hand after the
sign-off run, gave the same SNDR at each corner, and at ff, the worst, a DNL from -0.10 to +0.11
LSB and an INL from -0.13 to +0.14 LSB (plots below).

.. image:: img/model_spectrum.png

.. image:: img/model_linearity.png

Agreement with the transistors
------------------------------

The convert bench's post script (weytrip/agree.py) compares the model with the transistors at
the typical corner. After each convert run at tt without mismatch it takes the figures of the
trip, gain and residue decks on the same corner and cells, nominal, and compares two figures.
The block runs do not depend on the input, so the eight tt runs of one sign-off run share them:
the first post script to take a lock runs the three decks in parallel in the convert bench's
folder, under a key hashed from the corner lines (less the input's own parameter), the cells'
netlist, the three decks with the files that they include (the residue deck holds the
converter's top level) and the scripts that read them, and the other seven read the figures
that it wrote. A copy of the project with other cells or another top level, such as a planted
fault's, gets another key and makes its own runs. Each post script prints whether it made the runs or read them, and
where they are.

The first is the code. The model takes the block figures with no noise, converts the same DC
input, and prints convert.model_diff_lsb, the difference between the two codes (row agree). The
eight inputs sit half an LSB from the ideal code edges, so this figure alone cannot tell the
fitted model from an ideal stage.

The second is the residue of every amplify phase (cycles 2 to 9). The convert bench writes its
residue, input, phases and selects, and the post script reads each amplify phase as the residue
fit does: the input is the residue that the previous phase 2 left when p2e fell (for cycle 2 the
input that bank A sampled), the digit is the select of the phase, and the residue is read 400 ns
into the phase. The model predicts each residue from that input and digit, r = G v - d D VREF +
Vos, and convert.residue_diff_mv is the largest difference from the transistors over the eight
phases (row agree_residue). The script prints beside it the same figure for an ideal stage (G =
2, D = 1, Vos = 0) and for stages whose G or D sits at the lower limit of the residue rows (G =
1.99 or D = 0.995, the other parameters fitted).

The limit of agree_residue is 0.97 mV. An error e in the first residue reaches the code as an
input error of e/G, about e/2, and an error in a later residue is divided by a further 2 for
each phase after the first. A quarter LSB at the input is VREF/512 = 0.488 mV, so e = 0.977 mV
at the first residue moves a code edge by a quarter LSB, and the limit is that figure rounded
down. A stage whose G is off by 0.002 gives 0.9 mV at a 0.45 V residue, which is about what the
ideal stage shows at tt.

The figures below come from the convert runs at tt of the clean-clone run of .ci/run that the
README reports (commit 30b70b6; the blocks as schematics with the comparator pair extracted). The
fitted stage had G = 1.9979, D = 0.99938 and Vos = 0.0003 mV, and model and transistors gave the
same code at all eight inputs.

=========== ====== ============ ============ ============== =============
input (V)   code   fitted (mV)  ideal (mV)   G = 1.99 (mV)  D = 0.995 (mV)
=========== ====== ============ ============ ============== =============
-0.47168    15     0.282        0.943        3.533          2.471
-0.31348    95     0.201        0.536        2.288          2.390
-0.13184    188    0.049        0.286        1.909          2.238
-0.02051    245    0.070        0.274        1.595          2.141
+0.03418    273    0.076        0.212        1.838          2.155
+0.12207    318    0.134        0.385        1.971          2.154
+0.29004    404    0.191        0.477        2.112          2.380
+0.45605    489    0.280        0.907        3.342          2.469
=========== ====== ============ ============ ============== =============

The fitted stage stays within 0.28 mV of the transistors, under a third of the limit. A stage at
either lower limit of the residue rows fails the row at every input (1.59 mV and more). The codes
of the same stages below come from the model bench (weytrip.model.simulate at each input, no
noise) with the block figures of that run and only G or D changed, run by hand after it.

=========== =========== ====== ====== ========= ==========
input (V)   transistor  fitted ideal  G = 1.99  D = 0.995
=========== =========== ====== ====== ========= ==========
-0.47168    15          15     14     16        13
-0.31348    95          95     95     96        95
-0.13184    188         188    188    188       188
-0.02051    245         245    245    245       245
+0.03418    273         273    273    273       273
+0.12207    318         318    318    318       319
+0.29004    404         404    404    403       405
+0.45605    489         489    489    487       490
=========== =========== ====== ====== ========= ==========

The limit stages miss by 2 LSB at the outermost inputs, so the row agree fails for them there
too, and by at most 1 LSB at the six inner inputs, where only the residue row catches them. The
ideal stage passes both rows, with 0.94 mV at the largest input and a code 1 LSB off at
-0.47168 V, since the drawn stage is within 0.1% of it. The row therefore catches a model
whose gain or DAC step is off by a few tenths of a percent, and not the last 0.1%.

The stage does not cancel the OTA offset, so each mV of stage offset moves the codes by about
one LSB, and a model fed from another mismatch draw than the transistors would disagree for that
reason alone. At other corners and in the mismatch runs the script prints no figure and says
why.

Commands
--------

===================== ==========================================================================
command               what it does
===================== ==========================================================================
``make model``        compiles the model bench (model/model_bench.sv) and the logic bench with
                      Verilator into build/model
``make sndr``         block runs and the model at tt, ss and ff (each at its own supply and
                      temperature), the SNDR of each corner, the worst, and the parameters used
``make model-plots``  the same, then the spectrum at the worst corner and DNL and INL from a ramp
``make stage-budget`` SNDR against G and D alone, for the limits of the residue rows
===================== ==========================================================================

The model bench takes its parameters as plusargs (+gain, +dac_step, +offset, +hold_gain,
+threshold_hi, +threshold_lo, +noise_input, +noise_residue, all in volts or as ratios) and writes
one line a conversion (input, code, digit_error). +dc converts a DC input, +ramp a ramp of
+amplitude, and the default is the sine. The tests of weytrip/model.py and weytrip/spectrum.py
check the ideal quantiser's SNDR, a known noise power, a -40 dBc harmonic, the DC codes of an
ideal stage, and that a stage gain error and a DAC step error move the results.
