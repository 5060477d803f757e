Residue amplifier
=================

The OTA is a fully differential folded cascode with a PMOS input pair, gain-boosted NMOS cascodes
and switched-capacitor common-mode feedback. Its input common mode is vtop (0.2 V) and its output
common mode is the mean of vrefp and vrefn, so the macro needs no VCM pin. The outputs are
shorted in phase 1 and the residue is amplified in phase 2. outp - outn = A (inp - inn).

Signal path
-----------

The input pair M2 and M3 (16u / 0.5u) carries 6.5 uA a side near weak inversion, which gives a gm
of 127 uS at tt, 152 uS at slow and 112 uS at fast (operating point of the OTA with its bias
block, outputs balanced by an ideal common-mode loop). Its drains fold into the sinks M4 to M7 (12 units, 12 uA a side), and the output
branches carry 6 uA through the NMOS cascodes M8 and M9 and the PMOS stack M10 to M13. The tail
M1 carries 12 uA, and every device is a whole number of the bias block's unit devices.

The NMOS cascodes are gain-boosted because sg13_lv_nmos has a gm ro of only 17 to 36 at 0.2 V of
Vds for L from 0.5u to 4u (a dc sweep of gm and gds at tt), against 50 to 1000 for sg13_lv_pmos.
With the cascode gates on vbnc the same OTA reaches only 51.8 dB at midscale at tt. Each boost
amplifier is a PMOS pair (M17 and M18, M22 and M23, 1 uA tail) with an NMOS mirror load. It
compares its folding node with fold_reference and drives the cascode gate. The PMOS pair works at
the folding level of 0.13 to 0.2 V, and its long narrow devices keep a large Vgs so that the boost
output can rise to the 0.4 to 0.5 V that the cascode gate needs. fold_reference comes from the
replica M14 over M15, so vbnc sets the folding level rather than driving the cascode gates
directly.

C7 and C8 (0.2 pF each) load the outputs. They hold the phase margin of the hold configuration,
where the OTA sees only the comparators, and cost about 10% of the amplify-phase crossover.

Common-mode feedback
--------------------

C1 and C2 (0.1 pF) sense the output common mode onto cmfb, which drives M6 and M7, a third of each
sink, through R1. The refresh caps C3 and C4 (0.1 pF) are charged in phase 2, from vrefp and vrefn
on the output side and vbn on the gate side. In phase 1 they are switched across C1 and C2. The
outputs are shorted then, so the differential charge of the refresh caps never reaches the
amplify phase. In steady state the output common mode is (vrefp + vrefn)/2 plus the difference
between cmfb and vbn, which is the systematic imbalance of the PMOS sources and NMOS sinks. Each
phase 1 halves the remaining common-mode error, because the refresh caps equal the sense caps.

R1 (1.2 kOhm) is where the stability bench breaks the common-mode loop. Its pole with the sink
gates is above 500 MHz.

Switches
--------

All switches are L = 0.3u, which has the narrowest dead band of the lengths swept at ss,
1.08 V, -40 C (28 kOhm um at worst, near 0.6 V, for a transmission gate). The output reset
M26 and M27 (4u each) thus has at most 7 kOhm there. The refresh switches are 0.5u, PMOS to vrefp and
NMOS to vrefn and vbn.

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
M1          pmos     60u / 1u      12   tail, 12 uA
M2, M3      pmos     16u / 0.5u    4    input pair
M4, M5      nmos     10u / 2u      8    fixed sinks, 8 uA
M6, M7      nmos     5u / 2u       4    sinks under cmfb, 4 uA
M8, M9      nmos     12u / 1u      6    boosted cascodes
M10, M11    pmos     24u / 0.5u    6    PMOS cascodes
M12, M13    pmos     30u / 1u      6    PMOS sources, 6 uA
M14, M15    nmos     2u / 1u,      1    folding level replica, 1 uA
                     1.25u / 2u
M16, M21    pmos     5u / 1u       1    boost tails, 1 uA
M17, M18,   pmos     0.5u / 2u     1    boost pairs
M22, M23
M19, M20,   nmos     1u / 2u       1    boost mirror loads
M24, M25
M26, M27    nmos,    4u / 0.3u     1    output reset
            pmos
M28 to M33  nmos,    0.5u / 0.3u   1    cmfb share in phase 1
            pmos
M34 to M37  pmos,    0.5u / 0.3u   1    cmfb refresh in phase 2
            nmos
C1, C2      cap_cmim 8u x 8u            cmfb sense, 0.1 pF
C3, C4      cap_cmim 8u x 8u            cmfb refresh, 0.1 pF
C7, C8      cap_cmim 11.5u x 11.5u      output compensation, 0.2 pF
R1          rppd     0.5u / 2u          loop-break point
=========== ======== ============= ==== ==========================================

C5 and C6 (5 fF on each output) are estimated wire loads.

Benches
-------

The gain bench puts the OTA in the amplify configuration with Cs = Cf = 0.5 pF per side, the
summing nodes reset to vtop in phase 1, a 1 pF sampling bank and 40 fF of comparator on each
output, and phases from pulse sources with 1 ns edges through inverters. In each phase 2 the Cs
bottom plates step by one level of a staircase from -0.5 to +0.5 V in 0.1 V steps, through
500 ohm, so the differential output walks the same levels. Both the output and the input of the
OTA are read 10 ns before the end of each phase 2. The incremental gain between neighbouring
levels is the change of the output over the change of the input, and gain.min_gain_db is the
least of the ten. Repeating the tt run with a 250 kHz clock changed the result by 0.02 dB, so
the levels are settled when they are read. The staircase starts after ten idle cycles, once the
output common mode has settled from power-up (see the design notes).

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

All figures come from the schematic, from ``signoff sim signoff/weytrip.toml BENCH --corner
CORNER``. Power is the average over the last cycle of the start-up bench.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
gain.min_gain_db, 4 cycles (dB)     66.4         67.4         67.4
gain.min_gain_db, 10 cycles (dB)    68.2         67.4         68.5
gain at midscale (dB)               69.8         69.5         69.9
output common mode in phase 2 (V)   0.618        0.549        0.687
stability.diff_pm_deg (deg)         73.5 hold    68.1 hold    73.8 hold
differential pm in amplify (deg)    91.3         97.0         89.8
amplify crossover (MHz)             5.6          6.4          5.4
stability.cm_pm_deg (deg)           79.3 reset   76.5 reset   79.6 reset
reset cm crossover (MHz)            20.8         23.6         18.6
power (uW)                          33.9         30.3         37.6
=================================== ============ ============ ============

At slow the outp stacks keep these voltages at the ends of the swing (gain bench): PMOS source
0.115 V and PMOS cascode 0.172 V with outp at 0.79 V, NMOS sink 0.136 V and NMOS cascode 0.163 V
with outp at 0.30 V.

One run takes 15 s for gain, 6 s for stability and 60 s for start-up at tt.

The stability bench was also run once outside CI at the crossings of the specification's ranges,
from the deck that signoff writes with its corner lines changed: ss at 85 C and 1.08 V, ss at
-40 C and 1.32 V, ff at -40 and 85 C with 1.08 V and at -40 C with 1.32 V, sf and fs at -40 C
with 1.08 V and at 85 C with 1.32 V, ss transistors with bcs passives at -40 C and 1.08 V, and ff
transistors with wcs passives at 85 C and 1.32 V. The least differential margin was 66.4 deg
(hold, ss with bcs passives) and the least common-mode margin 75.6 deg (reset, same case).

The gain, stability and start-up benches at all nine crossings, including ss and ff against the
opposite passives, are in the crossings document. The gain row was missed there at ff, 1.08 V and
85 C (56.85 dB) while the bench read its first level after four idle cycles. With ten, the same
crossing gives 62.02 dB, and the row gain_low_supply keeps it. The gain figures with ten idle
cycles come from ``signoff sim mk/crossings.toml gain`` at tt, slow, fast and the nine crossings
(schematic).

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

The figures come from the schematic, from ``signoff sim signoff/weytrip.toml noise --corner
tt,slow,fast``. The integrals up to 1 MHz and 100 MHz were read from the spectrum of the same
deck.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
noise.ota_noise_uv (uV rms)         264.5        237.1        302.1
noise.bandwidth_mhz (MHz)           5.40         5.97         5.20
noise up to 1 MHz (uV rms)          102          85           129
noise up to 100 MHz (uV rms)        227          200          262
density at 10 kHz (nV/rtHz)         375          295          726
density at 1 MHz (nV/rtHz)          79           65           91
noise.rppd_noise_ratio              1.000        1.000        1.000
=================================== ============ ============ ============

A run takes about 1 s. Below 1 MHz flicker noise dominates. Above 100 MHz the density falls
more slowly than the loop's response, because the switches' on-resistance makes noise there.
Making the switches of either bank ten times wider lowered that part (two runs at tt outside CI).
Part of it is the noise of the sampling bank's own switches, which the sampling bank's kT/C also
counts.

Not run: mismatch and an extracted layout. The settling of the boost doublets is judged only by
the settle row of the MDAC.
