Bias generator
==============

The bias block turns the 5 uA bench current into the four gate levels of the OTA, the comparator
tail level vtail and the top-plate level vtop. It has no loop of its own that could settle at zero
current without the bench current, but its branches depend on one another, so one start-up device
is needed (see below).

Design
------

The bench current enters at ibias, the drain of the cascode M3 above the sink M1. The gate of M1
is tied to the top of the stack, so M1 runs at the same drain voltage as the OTA sinks and the
mirror ratio holds across the output swing. vbn is taken from ibias through R2 (10 kOhm) and
1 pF (C5), which keeps kicks from the OTA sink gates and the refresh switches of its common-mode
feedback off the mirror input. Every mirror gate hangs on vbn, the block's own sinks M7, M11 and
M23 too, so ibias carries only M1, the start-up device M0 and the cascode M3 (bias design notes).

Every branch is drawn from the same four unit devices as the OTA, so that each OTA current is a
ratio of finger counts of the bench current. A mirrored device takes its unit's finger width and
length and differs only in its number of fingers, because the kit's narrow-width effect moves the
current of a device whose fingers are narrower (OTA design notes).

============== ===================== ============ ============ ============================
unit           device                finger       width per uA use
============== ===================== ============ ============ ============================
nmos sink      sg13_lv_nmos, l=4u    2 um         2 um         the OTA sinks' own length
nmos cascode   sg13_lv_nmos, l=1u    2 um         2 um
pmos source    sg13_lv_pmos, l=1u    5 um         10 um        weak inversion, 0.13 V at 85 C
pmos cascode   sg13_lv_pmos, l=0.5u  4 um         16 um        weak inversion, 0.13 V at 85 C
============== ===================== ============ ============ ============================

The last column gives PSP's saturation voltage at 85 C for the PMOS units, at the OTA's 4 uA.

vbnc and vbpc come from composite diodes. A cascode replica (M14, M9) sits on a long narrow device
(M15, M8) whose gate shares the diode's gate, and the narrow device settles at the small drain
voltage that the sinks and sources are meant to keep. Over the three corners the OTA sinks keep
0.137 to 0.198 V and the PMOS sources 0.105 to 0.147 V at the ends of the output swing (gain
bench). At 1.08 V and 85 C, where each stack of an output has 0.29 V at the end of the range, the
sinks keep 0.19 to 0.20 V and M8 (5u / 4u) splits the PMOS stack evenly, 0.145 to 0.148 V across
the source and 0.139 to 0.142 V across the cascode.

vtail is the gate voltage of M18, the diode-connected reference of the comparator tails
(sg13_lv_nmos, W=2u, L=1u, ng=1). A cascoded PMOS mirror (M16, M17) feeds it 2 uA, and C1 (3 pF)
holds it against the charge of the tail gates.

vtop is the source of the NMOS follower M22. M21 is a copy of M22 stacked on R1, an rppd resistor
chosen for its small temperature coefficient, so vtop equals the 2 uA drop across R1 (0.2 V). The
follower sources current quickly when the top plates pull vtop down, and C2 (1.8 pF) covers the
other direction, where only the 2 uA of M23 is available. In the start-up bench at tt vtop dips by 12 mV
when the summing nodes are reset at the start of phase 1 and is back within 1 mV in 20 ns.

Start-up
--------

Every branch except the input stack is fed through a cascode on vbnc, and vbnc is fed from the
PMOS mirror, so the block can rest with all currents at zero. M0 (L=4u) prevents that. With vbnc
low, M3 is off and the bench current pulls ibias up, and M0 then lifts vbnc until M3 conducts.
In operation the gate of M0 sits at least 0.1 V below its source and it carries no current.

Ports
-----

======= ========= ===============================================================
port    direction description
======= ========= ===============================================================
vdda    supply    1.08 to 1.32 V
vss     supply    ground
ibias   input     5 uA from the bench, sunk from vdda
vbp     output    gate of the OTA PMOS sources
vbpc    output    gate of the OTA PMOS cascodes
vbnc    output    NMOS cascode level, the OTA sets its folding level from it
vbn     output    gate of the OTA NMOS sinks
vtail   output    comparator tail gate level, 2 uA in a W=2u L=1u reference
vtop    output    0.2 V, OTA input common mode and MDAC top-plate level
======= ========= ===============================================================

Devices
-------

====== ============ ============ ===== ======================================
device type         W / L        ng    purpose
====== ============ ============ ===== ======================================
M1     nmos         10u / 4u     5     input sink, five units
M3     nmos         10u / 1u     5     input cascode, five units
M0     nmos         0.5u / 4u    1     start-up, off in operation
M4, M5 pmos         20u / 1u,    4, 8  vbp branch, 2 uA
                    32u / 0.5u
M6, M7 nmos         4u / 1u,     2, 2  vbp branch sink
                    4u / 4u
M8, M9 pmos         5u / 4u,     1, 4  vbpc composite diode, 1 uA
                    16u / 0.5u
M10,   nmos         2u / 1u,     1, 1  vbpc branch sink
M11                 2u / 4u
M12,   pmos         10u / 1u,    2, 4  vbnc branch source, 1 uA
M13                 16u / 0.5u
M14,   nmos         2u / 1u,     1, 1  vbnc composite diode
M15                 0.5u / 4u
M16,   pmos         20u / 1u,    4, 8  vtail source, 2 uA
M17                 32u / 0.5u
M18    nmos         2u / 1u      1     comparator tail reference
M19,   pmos         20u / 1u,    4, 8  vtop level source, 2 uA
M20                 32u / 0.5u
M21    nmos         4u / 1u      2     replica of the follower
M22    nmos         4u / 1u      2     vtop follower
M23    nmos         4u / 4u      2     follower sink, 2 uA
R1     rppd         0.5u / 180u        sets vtop
R2     rppd         0.5u / 20u         vbn filter
C1     cap_cmim     45u x 45u          vtail decoupling, 3 pF
C2     cap_cmim     35u x 35u          vtop decoupling, 1.8 pF
C5     cap_cmim     26u x 26u          vbn filter, 1 pF
====== ============ ============ ===== ======================================

C3 and C4 (5 fF on vbp and ibias) are estimated wire loads.

Results
-------

All figures come from the schematic. Levels, tail current and power come from
``signoff sim signoff/weytrip.toml startup --corner CORNER``, read at the end of phase 2 of the
last cycle. Power includes the bench current.

================================== ======== ======== ========
figure                             tt       slow     fast
================================== ======== ======== ========
vbp (V)                            0.840    0.635    1.053
vbpc (V)                           0.725    0.538    0.921
vbnc (V)                           0.450    0.507    0.397
vbn (V)                            0.313    0.381    0.247
vtail (V)                          0.305    0.386    0.228
vtop (V)                           0.204    0.211    0.197
current of the tail reference (uA) 2.02     2.01     2.04
power with ibias (uW)              18.2     16.3     20.0
startup.settle_us (us)             1.49     0        1.49
================================== ======== ======== ========

The tail current is read from a replica of M18 in the bench whose drain copies vtail. The start-up
figure is set by the OTA output common mode, and every bias level is already within 2% when the
ramp ends. At slow the common mode too is within 2% by then, so the bench prints 0.

The start-up bench at the sf and fs corners and the other crossings is in the crossings document
(1.49 us at most).

Not run: mismatch, and a supply ramp faster or slower than 10 us.
