Residue amplifier
=================

The OTA is a fully differential folded cascode with a PMOS input pair, gain-boosted NMOS cascodes
and switched-capacitor common-mode feedback. Its input common mode is vtop (0.2 V) and its output
common mode is the mean of vrefp and vrefn, so the macro needs no VCM pin. The outputs are
shorted in phase 1 and the residue is amplified in phase 2. outp - outn = A (inp - inn).

Signal path
-----------

The input pair M2 and M3 (32u / 1u) carries 6.5 uA a side near weak inversion, which gives a gm
of 128 uS at tt, 154 uS at slow and 113 uS at fast (operating point of the OTA with its bias
block, outputs balanced by an ideal common-mode loop). Its drains fold into the sinks M4 to M7
(12 uA a side), and the output branches carry 6 uA through the NMOS cascodes M8 and M9 and the
PMOS stack M10 to M13. The tail M1 carries 12 uA. The tail, the PMOS sources and the cascodes
are whole numbers of the bias block's unit devices.

The stage does not cancel the OTA's input offset, so the input pair and the sinks are sized for
it. The sinks are 4u long, twice the bias block's 2u unit, at 3.2 times the area of eight and
four units. The longer channel has the lower threshold, so their widths (16u and 8u) are chosen
for the current of the 2u units (8.3 and 4.3 uA at tt) rather than for the unit's W/L. The sigma
of the input offset is about 1.3 mV, from the kit's threshold mismatch and each device's gm, and
the converter offset design notes give the estimate by device.

The NMOS cascodes are gain-boosted because sg13_lv_nmos has a gm ro of only 17 to 36 at 0.2 V of
Vds for L from 0.5u to 4u (a dc sweep of gm and gds at tt), against 50 to 1000 for sg13_lv_pmos.
With the cascode gates on vbnc the same OTA reaches only 51.8 dB at midscale at tt. Each boost
amplifier is a PMOS pair (M17 and M18, M22 and M23, 1 uA tail) with an NMOS mirror load. It
compares its folding node with fold_reference and drives the cascode gate. The PMOS pair works at
the folding level of 0.13 to 0.2 V, and its long narrow devices keep a large Vgs so that the boost
output can rise to the 0.4 to 0.5 V that the cascode gate needs. fold_reference comes from the
replica M14 over M15, so vbnc sets the folding level rather than driving the cascode gates
directly.

C7 and C8 (0.39 pF each) load the outputs. They hold the phase margin of the hold configuration,
where the OTA sees only the comparators, against the poles of the folding nodes, which the larger
input pair and sinks load. They lower the amplify-phase crossover at tt to 4.4 MHz.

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
M2, M3      pmos     32u / 1u      8    input pair, sized for offset
M4, M5      nmos     16u / 4u      16   fixed sinks, 8 uA, sized for offset
M6, M7      nmos     8u / 4u       8    sinks under cmfb, 4 uA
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
C7, C8      cap_cmim 16u x 16u          output compensation, 0.39 pF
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
gain.min_gain_db (dB)               69.2         68.6         69.4
gain at midscale (dB)               70.9         70.5         71.1
output common mode in phase 2 (V)   0.612        0.527        0.695
stability.diff_pm_deg (deg)         73.6 hold    67.2 hold    74.0 hold
differential pm in amplify (deg)    89.9         93.2         88.9
amplify crossover (MHz)             4.4          5.0          4.2
stability.cm_pm_deg (deg)           82.8 reset   81.1 reset   82.9 reset
reset cm crossover (MHz)            7.5          7.8          6.9
power (uW)                          33.9         30.4         37.6
=================================== ============ ============ ============

The reset common-mode crossover is a third of what it was with 2u sinks, because the gates of M6
and M7 (64 um2 together) load cmfb behind the 0.1 pF sense caps. Its margin rose.

At slow the outp stacks keep these voltages at the ends of the swing (gain bench): PMOS source
0.116 V and PMOS cascode 0.188 V with outp at 0.79 V, NMOS sink 0.136 V and NMOS cascode 0.140 V
with outp at 0.30 V.

One run takes 15 s for gain, 6 s for stability and 60 s for start-up at tt.

The stability bench was also run outside CI at the nine crossings of the crossings document
(``signoff sim mk/crossings.toml stability --corner ss_1.32_85,ff_1.08_85,ff_1.32_-40,
sf_1.08_-40,sf_1.32_85,fs_1.08_-40,fs_1.32_85,ss_bcs_1.08_-40,ff_wcs_1.32_85``). The least
differential margin was 65.4 deg (hold, ss transistors with bcs passives at -40 C and 1.08 V) and
the least common-mode margin 80.9 deg (reset, same case).

The gain, stability and start-up benches at all nine crossings, including ss and ff against the
opposite passives, are in the crossings document, run with the earlier sizes (input pair
16u / 0.5u, sinks 2u long, C7 and C8 0.2 pF). The gain row was missed there at ff, 1.08 V and
85 C (56.85 dB) while the bench read its first level after four idle cycles. With ten, the same
crossing gave 62.02 dB, and the row gain_low_supply keeps it. With the present sizes that row
gives 61.73 dB (``signoff sim signoff/weytrip.toml gain settle stability --corner tt,slow,fast``,
schematic).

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

The figures come from the schematic with the present sizes, from ``signoff sim
signoff/weytrip.toml noise --corner tt,slow,fast``.

=================================== ============ ============ ============
figure                              tt           slow         fast
=================================== ============ ============ ============
noise.ota_noise_uv (uV rms)         241.8        212.7        280.9
noise.bandwidth_mhz (MHz)           4.33         4.86         4.12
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
