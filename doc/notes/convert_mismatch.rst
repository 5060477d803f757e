Converter offset under mismatch
===============================

Codes moved by the OTA offset
-----------------------------

With the kit's mismatch models the row convert_mismatch read codes 273, 277 and 270 for seeds 1 to
3 at vin = +0.03418 V (ideal code 273, tt), so seeds 2 and 3 missed the limit of 2 LSB with 4 and 3
LSB. The run without mismatch read 273. The figures come from the schematic with the extracted
comparator pair, from ``signoff sim signoff/weytrip.toml convert --corner tt --samples 3 --at
vin=0.03418 -j 3``, and the codes are read from each run's log. The convert bench's post script
stops on the import of a module that is not in this tree yet, so signoff judges none of these runs,
but the deck's own measures (code_read, code_error_lsb, power_uw) are complete. A run takes about 3
minutes, and the row command about 6 minutes with three runs at once.

Cause: the input offset of the OTA. The summing nodes are reset to vtop, so every residue carries
the offset and the stage does not cancel it. In the runs below the code moves by about 1.3 LSB
per mV of OTA offset, the same at every input.

The stage offset bench (benches/stage_offset.sp) is the convert deck cut to the first two cycles
of a conversion, with the same devices in the same order, so that a seed draws the same mismatch
as in the convert bench. It prints the differential voltage of the summing nodes at the end of the
hold phase (ota_offset_mv, sump - sumn), the held output minus the input (hold_offset_mv), and
the first residue minus twice the input (residue_offset_mv, for inputs whose first digit is 0). It
runs with ``signoff sim mk/crossings.toml stage_offset --corner tt --samples 3 --at vin=0.03418``
in about 75 s a run.

==== ============= ============== ================= ====
seed ota_offset_mv hold_offset_mv residue_offset_mv code
==== ============= ============== ================= ====
1    +0.06         +0.12          +0.11             273
2    +2.85         +3.23          +7.13             277
3    -2.55         -2.83          -6.21             270
==== ============= ============== ================= ====

In a copy of the OTA netlist with mm_ok=0 on every OTA device, run outside CI, ota_offset_mv was
-0.011 mV and hold_offset_mv -0.09 to +0.14 mV for the three seeds, against up to 3.2 mV with the
OTA's mismatch. In runs with mismatch on one group of OTA devices at a time, the groups' offsets of
seeds 1 and 2 did not add up to those of the full run, so the draws move when mm_ok=0 is set. That
run thus gives the other blocks three further draws rather than the same ones, in which the mdac's
switches and capacitors, the bias block and the clock generator move the stage by 0.15 mV at most.

Estimate by device
------------------

The kit's mismatch model gives each sg13_lv device a threshold sigma of A / sqrt(W L), with A =
3.9 mV um for nmos and 2.2 mV um for pmos, and a current factor sigma of 0.5% um and 0.33% um.
A device's threshold error reaches the input weighted by its gm over the input pair's. The gm
values are from the OTA's operating point in the hold configuration of the stability bench at tt
(schematic). The boost amplifiers hold each folding node at fold_reference plus their own offset,
and the difference of the two folding levels moves the folded currents through the output
conductance of the sinks and the input pair (9.4 uS against 127 uS of input gm). The current
factor terms are under 0.1 mV and are left out.

====================== ================== ========= ========= ================ ==========
devices                W / L              area      gm        sigma of the     sigma at
                                          (um2)     (uS)      difference (mV)  input (mV)
====================== ================== ========= ========= ================ ==========
M2, M3                 16u / 0.5u         8         127       1.10             1.10
M4, M5                 10u / 2u           20        125       1.23             1.22
M6, M7                 5u / 2u            10        67        1.74             0.92
M12, M13               30u / 1u           30        116       0.57             0.52
M17 to M20, M22 to M25 0.5u / 2u, 1u / 2u 1, 2      4.5, 9.2  11.9 (folding)   0.88
all                                                                            2.14
====================== ================== ========= ========= ================ ==========

The sinks M4 to M7 carry 51% of the variance, the input pair 26%, the boost amplifiers 17% and the
PMOS sources 6%. A run with mismatch on the tail, the cascodes and the switches alone (every other
OTA device at mm_ok=0, outside CI) gave under 0.03 mV.

The same weights applied to each seed's own draws (delvto and factuo of every OTA device, printed
by ngspice's ``show`` in the convert deck with the seed's mismatch, outside CI) give the share of
each group in the three runs. They agree with the bench to within 0.3 mV.

==== ====== ====== ====== ======== ===== ====== ==================
seed M2, M3 M4, M5 M6, M7 M12, M13 boost sum    ota_offset_mv
(mV)                                                   (bench)
==== ====== ====== ====== ======== ===== ====== ==================
1    +0.40  -0.74  +0.31  +0.23    -0.22 -0.02  +0.06
2    +0.14  +1.49  +1.80  +0.04    -0.78 +2.70  +2.85
3    +0.42  -1.91  -0.38  -0.46    -0.50 -2.84  -2.55
==== ====== ====== ====== ======== ===== ====== ==================

The NMOS sinks set the offset of both seeds that miss. They are long devices at a low current
density, so their gm is nearly that of the input pair.

Attempt 1: larger input pair and sinks (kept)
---------------------------------------------

The input pair and the four sinks were enlarged at about the same W/L and current, which keeps
their inversion level and the headroom of the folding node.

======== ============ ============ ========================================================
devices  before       after        reason
======== ============ ============ ========================================================
M2, M3   16u / 0.5u   32u / 1u     four times the area, gm 128 uS at tt
M4, M5   10u / 2u     16u / 4u     3.2 times the area, 8.3 uA at tt against 8.1 uA
M6, M7   5u / 2u      8u / 4u      3.2 times the area, 4.3 uA at tt against 4.5 uA
C7, C8   0.2 pF       0.39 pF      hold margin, see below
======== ============ ============ ========================================================

A sink drawn as 20u / 4u, twice the unit in both directions, carried 10.5 uA in place of 8.1 uA,
because the 4u channel has a lower threshold than the bias block's 2u unit. The common-mode loop
then pulled M6 and M7 down to 2.1 uA. The widths 16u and 8u restore the currents of the 2u
sinks to within 5%. The sigma estimate falls from 2.14 mV to 1.30 mV.

With C7 and C8 at 0.2 pF, the larger devices lowered the hold margin to 61.4 deg at slow and to
60.0 deg at the crossing ``ss_bcs_1.08_-40`` (``signoff sim mk/crossings.toml stability --corner
...``), against 68.1 and 66.4 deg before. The larger drains load the folding nodes. C7 and C8 at
0.39 pF (16u x 16u) give 67.2 deg at slow and 65.4 deg at ``ss_bcs_1.08_-40``, and the amplify
crossover at tt falls from 5.6 to 4.4 MHz. The codes of the three seeds were the same with either
value of C7 and C8.

The codes after the change come from the same row command and the stage offset figures from the
same bench command.

==== ============= ====== ===== =========== ==========
seed ota_offset_mv code   code  error after power at tt
     after (mV)    before after (LSB)       after (uW)
==== ============= ====== ===== =========== ==========
1    +0.03         273    273   0           57.29
2    +1.35         277    275   +2          56.89
3    -1.63         270    271   -2          54.86
==== ============= ====== ===== =========== ==========

Without mismatch the code at +0.03418 V stays 273, and the eight inputs of convert_tt give their
ideal codes except -0.47168 V, which reads 15 against 14, as before (``signoff sim
signoff/weytrip.toml convert --corner tt -j 3``, 1 LSB at worst). Power at tt without mismatch
is 54.88 uW against 54.86 uW.

The other rows on the same change, from ``signoff sim signoff/weytrip.toml gain settle stability
--corner tt,slow,fast -j 3`` and ``signoff sim signoff/weytrip.toml startup --corner
tt,slow,fast -j 3`` (schematic, with the extracted comparator pair where a bench holds it), all
met before and after:

=================================== ============== ============== ==============
figure                              tt             slow           fast
                                    before / after before / after before / after
=================================== ============== ============== ==============
gain.min_gain_db (dB)               68.2 / 69.2    67.4 / 68.6    68.5 / 69.4
gain_low_supply (dB)                                              62.0 / 61.7
settle.error_mv (mV)                0.0003 /       0.0001 /       0.0057 /
                                    0.0027         0.0006         0.0005
time to within 1 mV (ns)            147 / 192      133 / 172      155 / 204
stability.diff_pm_deg (deg)         73.5 / 73.6    68.1 / 67.2    73.8 / 74.0
stability.cm_pm_deg (deg)           79.3 / 82.8    76.5 / 81.1    79.6 / 82.9
amplify crossover (MHz)             5.6 / 4.4      6.4 / 5.0      5.4 / 4.2
reset cm crossover (MHz)            20.8 / 7.5     23.6 / 7.8     18.6 / 6.9
output common mode, phase 2 (V)     0.617 / 0.612  0.549 / 0.527  0.686 / 0.695
OTA power, start-up bench (uW)      33.9 / 33.9    30.3 / 30.4    37.6 / 37.6
startup.settle_us (us)              1.49 / 1.49    1.49 / 1.49    1.49 / 1.49
=================================== ============== ============== ==============

gain_low_supply is the fast process at 1.08 V and 85 C. The least differential margin over the
nine crossings is 65.4 deg (``ss_bcs_1.08_-40``). The reset common-mode crossover fell to a third,
because the gates of M6 and M7 load cmfb behind the 0.1 pF sense caps, and its margin rose. The
crossings document holds figures of the earlier sizes and was not rerun.

Attempt 1 meets the row on all three seeds, but two of them sit exactly at the limit of 2 LSB.
The stage still does not cancel its offset. With 1.30 mV of sigma and about 1.3 LSB per mV, a
code centred on its input first reads 3 LSB off at about 1.5 sigma, so roughly one draw in seven
would still miss. The next contributors are the boost amplifiers (0.70 mV after the change) and
the PMOS sources M12 and M13 (0.52 mV). An offset-storing reset of the summing nodes would remove
the OTA's offset as a whole.

Attempts 2 and 3 were not made, because attempt 1 meets the row with every other figure above
held.
