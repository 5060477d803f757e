Residue amplifier
=================

The OTA is a fully differential folded cascode with a PMOS input pair, gain-boosted NMOS cascodes
and switched-capacitor common-mode feedback. Its input common mode is vtop (0.2 V) and its output
common mode is the mean of vrefp and vrefn, so the macro needs no VCM pin. The outputs are
shorted in phase 1 and the residue is amplified in phase 2. outp - outn = A (inp - inn).

Signal path
-----------

The input pair M2 and M3 (32u / 1u) carries 6.2 uA a side near weak inversion, which gives a gm
of 124 uS at tt, 149 uS at slow and 109 uS at fast. Its drains fold into the sinks M4 to M7
(10 uA a side), and the output branches carry 4 uA through the NMOS cascodes M8 and M9 and the
PMOS stack M10 to M13. These figures come from the gain bench at midscale, with the OTA and its
bias block on their schematics. The tail, the sinks, the PMOS sources and the PMOS cascodes are
whole numbers of the bias block's unit devices, with the unit's finger width and length, so every
mirror ratio holds at every corner. The tail is 11.5 units (23 fingers), because at its 0.35 to
0.7 V drop it carries about 5% more than the units, which sit at 0.1 to 0.15 V. It carries
12.3 uA at tt.

The output branches carry less than the input pair, so each output's resistance is high for the
input pair's gm, and the PMOS stack runs in weak inversion. At 1.08 V and 85 C the two stacks of
an output share 0.58 V at the ends of the +/-0.5 V range, and the saturation voltage of every
device there is 0.13 to 0.14 V. The PMOS source and cascode units (10 and 16 um per uA) keep the
gm/gds of both PMOS devices at 46 to 48 with 0.15 and 0.14 V across them, where the cascode of the
first design had 12 with 0.11 V.

The stage does not cancel the OTA's input offset, so the input pair and the sinks are sized for
it. The sinks are 4u long, with the area of six and four units. The sigma of the input offset is
about 1.2 mV, from the kit's threshold mismatch and each device's gm at tt (input pair 0.55 mV,
fixed sinks 0.56 mV, cmfb sinks 0.47 mV, PMOS sources 0.37 mV, boost amplifiers 0.61 mV), by the
method of the converter offset design notes.

The NMOS cascodes are gain-boosted because sg13_lv_nmos has a gm ro of only 17 to 36 at 0.2 V of
Vds for L from 0.5u to 4u (a dc sweep of gm and gds at tt), against 50 to 1000 for sg13_lv_pmos.
With the cascode gates on vbnc the same OTA reaches only 51.8 dB at midscale at tt. Each boost
amplifier is a PMOS pair (M17 and M18, M22 and M23, 1 uA tail) with an NMOS mirror load. It
compares its folding node with fold_reference and drives the cascode gate. The PMOS pair works at
the folding level of 0.13 to 0.2 V, and its long narrow devices keep a large Vgs so that the boost
output can rise to the 0.4 to 0.6 V that the cascode gate needs. fold_reference comes from the
replica M14 over M15, so vbnc sets the folding level rather than driving the cascode gates
directly. At the low end of the range at ss, 1.08 V and 85 C the boost amplifier has a gain of
15 and the NMOS cascode of the low output runs with 0.09 V across it (a copy of the gain bench
that also reads the boost and folding levels, run outside signoff).

C7 and C8 (0.39 pF each) load the outputs. They hold the phase margin of the hold configuration,
where the OTA sees only the comparators, against the poles of the folding nodes. They lower the
amplify-phase crossover at tt to 4.2 MHz.

Common-mode feedback
--------------------

C1 and C2 (0.1 pF) sense the output common mode onto cmfb, which drives M6 and M7, two fifths of
each sink, through R1. The refresh caps C3 and C4 (0.1 pF) are charged in phase 2, from vrefp and
vrefn on the output side and vbn on the gate side. In phase 1 they are switched across C1 and C2.
The outputs are shorted then, so the differential charge of the refresh caps never reaches the
amplify phase. In steady state the output common mode is (vrefp + vrefn)/2 plus the difference
between cmfb and vbn, plus the charge that the switches on the cmfb side leave on cmfb and on the
refresh caps, divided by 0.2 pF. The sinks share the bias block's unit, so cmfb stays within 5 mV
of vbn, and the four cmfb-side switches are 0.3u / 0.13u, so their charge moves the common mode by
only a few millivolts. The phase-2 output common mode lies within 7 mV of vdda/2 at 1.08 V and
within 11 mV at 1.32 V, over tt, ss and ff from -40 to 85 C. Each phase 1 halves the remaining
common-mode error, because the refresh caps equal the sense caps.

R1 (1.2 kOhm) is where the stability bench breaks the common-mode loop. Its pole with the sink
gates is above 500 MHz.

Switches
--------

The switches that pass the outputs or the references are L = 0.3u, which has the narrowest dead
band of the lengths swept at ss, 1.08 V, -40 C (28 kOhm um at worst, near 0.6 V, for a
transmission gate). The output reset M26 and M27 (4u each) thus has at most 7 kOhm there. The
refresh switches to the references are 0.5u, PMOS to vrefp and NMOS to vrefn. The four switches
that pass only cmfb and vbn (M32, M33, M36, M37) are NMOS at 0.3u / 0.13u, since those levels
lie at 0.2 to 0.4 V, where an NMOS has no dead band.

Ports
-----

======= ========= ===================================================================
port    direction description
======= ========= ===================================================================
vdda    supply    1.08 to 1.32 V
vss     supply    ground
inp     input     non-inverting input (mdac sumn)
inn     input     inverting input (mdac sump)
outp    output    positive output
outn    output    negative output
vbp     input     PMOS source gate level, from the bias block
vbpc    input     PMOS cascode gate level
vbnc    input     NMOS cascode level, sets fold_reference
vbn     input     NMOS sink gate level, also the refresh level of the cmfb caps
vrefp   input     VCM + 0.25 V
vrefn   input     VCM - 0.25 V
p1, p1b input     phase 1 and its complement, output reset and cmfb share
p2, p2b input     phase 2 and its complement, cmfb refresh
======= ========= ===================================================================

Devices
-------

=========== ======== ============= ==== ==========================================
device      type     W / L         ng   purpose
=========== ======== ============= ==== ==========================================
M1          pmos     115u / 1u     23   tail, 11.5 source units, 12.3 uA at tt
M2, M3      pmos     32u / 1u      8    input pair, sized for offset
M4, M5      nmos     12u / 4u      6    fixed sinks, six units, 6 uA
M6, M7      nmos     8u / 4u       4    sinks under cmfb, four units, 4 uA
M8, M9      nmos     12u / 1u      6    boosted cascodes
M10, M11    pmos     64u / 0.5u    16   PMOS cascodes, four units
M12, M13    pmos     40u / 1u      8    PMOS sources, four units, 4 uA
M14, M15    nmos     2u / 1u,      1    folding level replica, 1 uA
                     2u / 4u
M16, M21    pmos     10u / 1u      2    boost tails, one unit, 1 uA
M17, M18,   pmos     0.5u / 2u     1    boost pairs
M22, M23
M19, M20,   nmos     1u / 2u       1    boost mirror loads
M24, M25
M26, M27    nmos,    4u / 0.3u     1    output reset
            pmos
M28 to M31  nmos,    0.5u / 0.3u   1    cmfb share in phase 1, output side
            pmos
M32, M33    nmos     0.3u / 0.13u  1    cmfb share in phase 1, cmfb side
M34, M35    pmos,    0.5u / 0.3u   1    cmfb refresh in phase 2, reference side
            nmos
M36, M37    nmos     0.3u / 0.13u  1    cmfb refresh in phase 2, vbn side
C1, C2      cap_cmim 8u x 8u            cmfb sense, 0.1 pF
C3, C4      cap_cmim 8u x 8u            cmfb refresh, 0.1 pF
C7, C8      cap_cmim 16u x 16u          output compensation, 0.39 pF
R1          rppd     0.5u / 2u          loop-break point
=========== ======== ============= ==== ==========================================

C5 and C6 (5 fF on each output) are estimated wire loads.

Benches
-------

The gain bench puts the OTA in the amplify configuration with Cs = Cf = 0.5 pF per side, the
summing nodes reset to vtop in phase 1, a 1 pF sampling bank and 40 fF of comparator on each
output, and phases from pulse sources with 1 ns edges through inverters. In each phase 2 the Cs
bottom plates step through 500 ohm to one level of a staircase, so the differential output walks
the negated levels. The levels are -0.5 to +0.5 V in 0.1 V steps, with two more 10 mV inside
each end (+/-0.49 and +/-0.48 V), where the gain falls fastest. Both the output and the input of
the OTA are read 10 ns before the end of each phase 2. The gain between neighbouring levels is
the change of the output over the change of the input, and the incremental gain at each end of
the range is the inverse slope, at the end itself, of the parabola through the three outermost
levels. gain.min_gain_db is the least of these, which is the least incremental gain over the
range. The staircase starts after ten idle cycles, once the output common mode has settled from
power-up (see the design notes).

The levels are not fully settled at the ends of the range after 490 ns at 85 C. The same bench
with a 500 kHz and a 250 kHz clock gave 74.37 and 74.50 dB at tt against 74.20 dB, and 65.77 and
67.22 dB at ss, 1.08 V, 85 C against 65.23 dB (runs outside signoff on the same netlists). The
bench reads the lower figure, at the converter's own clock.

The stability bench breaks the differential loop at the outputs and the common-mode loop across
R1, and applies Middlebrook's double injection (voltage, then current) in an ac sweep from 10 kHz
to 10 GHz. The switches are held by dc levels on p1 and p2. The configurations are:

- hold, bank A with both caps fed back (beta near 0.9) and only the comparators as load;
- amplify, Cf fed back, Cs on vrefp and vrefn, and bank B sampling the output (1 pF per side);
- reset, outputs shorted by M26 and M27, both banks off and the summing nodes held at vtop.

In the reset configuration the OTA has no differential feedback, so stability.diff_pm_deg is the
worse of hold and amplify. The reset configuration contributes the phase-1 common-mode loop,
which runs through the sense and refresh caps together with the lightest load. The phase-2 loop
runs through the sense caps alone. The switched-capacitor loop has no dc path, so the bench sets
the operating point with ideal loops through 1 MH inductors, which are open in the swept range.
The comparators are modelled as 40 fF per output, an estimate of their two 0.1 pF coupling caps
in series with the input-pair gates. A lighter load lowers the hold margin.

The start-up bench is described with the bias block.

Results
-------

All figures come from the schematic, from the benches of the clean-clone sign-off run of commit
d37f0aa that the README reports (gain, gain_hot_low_supply at 1.08 V and 85 C, stability,
settle and startup). Power is the average over the last cycle of the start-up bench.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
gain.min_gain_db (dB)               74.2         74.1         73.9
gain at midscale (dB)               75.6         75.9         75.1
gain.min_gain_db at 1.08 V, 85 C    66.1         65.3         66.6
(dB)
output common mode in phase 2 (V)   0.605        0.543        0.669
the same at 1.08 V, 85 C (V)        0.543        0.541        0.545
stability.diff_pm_deg (deg)         73.6 hold    67.2 hold    73.9 hold
differential pm in amplify (deg)    89.7         93.1         88.8
amplify crossover (MHz)             4.2          4.9          4.0
stability.cm_pm_deg (deg)           83.4 reset   79.7 reset   83.9 reset
reset cm crossover (MHz)            7.3          8.5          6.3
settle.error_mv (mV)                0.0051       0.0011       0.0073
time to within 1 mV (ns)            201          179          215
power (uW)                          28.3         25.4         31.3
=================================== ============ ============ ============

The stacks of outp keep these voltages at the ends of the range (gain bench):

=================================== ============ ============ ============ ============
figure                              tt           slow         fast         slow at
                                                                           1.08 V, 85 C
=================================== ============ ============ ============ ============
PMOS source, outp at the top (V)    0.128        0.105        0.147        0.148
PMOS cascode, outp at the top (V)   0.218        0.182        0.255        0.142
NMOS cascode, outp at the bottom    0.187        0.155        0.221        0.091
(V)
NMOS sink, outp at the bottom (V)   0.168        0.137        0.198        0.200
=================================== ============ ============ ============ ============

A gain run takes about 25 s, a stability run 4 s and a start-up run 75 s at tt.

The block benches were also run outside CI at the 16 crossings of the crossings document, among
them every pairing of 1.08 and 1.32 V with -40 and 85 C for tt, ss and ff. The least gain there
is 65.3 dB, at ss, 1.08 V and 85 C, the case that the row gain_hot_low_supply holds with tt and
ff, and the least differential margin 65.4 deg (hold, ss transistors with bcs passives at 1.08 V
and -40 C).

Noise
-----

The noise bench (benches/noise.sp) holds the OTA and its bias block in the amplify configuration
of the stability bench, with the MDAC's own switch sizes. Cf (0.5 pF per side) is fed back
through its output gate, both Cs halves are on their references (digit +1), the top plates are on
the summing nodes, and the sampling bank (1 pF per side) is on the outputs with its top plates on
vtop. The comparators are 40 fF per output, and the top level's wires are added. Every switch is a
transistor held on or off by a dc gate level, and the operating point is set by the ideal loops of
the stability bench. A differential source in series with the OTA inputs gives the closed-loop
response, whose -3 dB frequency is noise.bandwidth_mhz. This response shapes the OTA's own noise,
and its low-frequency gain of 6.1 dB is 1/beta. noise.ota_noise_uv is the differential output
noise integrated from 10 kHz to 10 GHz, more than 1000 times the bandwidth.

The figure is an estimate. ngspice has no periodic noise analysis, so the static amplify
configuration stands for the switched one, and noise below 10 kHz is left out. The deck selects
the Sparse solver, because KLU breaks .noise. It also checks that the kit's poly resistors make
their thermal noise in .noise. An rppd resistor and an ideal resistor of the same value are each
driven alone, and noise.rppd_noise_ratio is the ratio of their integrated noise.

The figures come from the schematic with the present sizes, from the noise deck that the model
bench ran in the same sign-off run.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
noise.ota_noise_uv (uV rms)         225.8        199.0        262.8
noise.bandwidth_mhz (MHz)           4.14         4.68         3.93
noise.rppd_noise_ratio              1.000        1.000        1.000
=================================== ============ ============ ============

A run takes about 1 s. With the earlier sizes (input pair 16u / 0.5u, C7 and C8 0.2 pF) the
spectrum of the same deck showed flicker noise dominating below 1 MHz, and above 100 MHz a
density that falls more slowly than the loop's response, because the switches' on-resistance
makes noise there. Making the switches of either bank ten times wider lowered that part (two runs
at tt outside CI). Part of it is the noise of the sampling bank's own switches, which the
sampling bank's kT/C also counts, so the model's noise estimate counts it twice.

Not run: an extracted layout. Mismatch is run only through the converter (converter offset
design notes, section "Codes moved by the OTA offset"). The settling of the boost doublets is
judged only by the settle row of the MDAC.
