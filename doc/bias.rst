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
feedback off the mirror input.

Every branch is drawn from the same four unit devices as the OTA, so that each OTA current is a
width ratio of the bench current.

============== ===================== ==================
unit           device                width per uA
============== ===================== ==================
nmos sink      sg13_lv_nmos, l=2u    1.25 um
nmos cascode   sg13_lv_nmos, l=1u    2 um
pmos source    sg13_lv_pmos, l=1u    5 um
pmos cascode   sg13_lv_pmos, l=0.5u  4 um
============== ===================== ==================

vbnc and vbpc come from composite diodes. A cascode replica (M14, M9) sits on a long narrow device
(M15, M8) whose gate shares the diode's gate, and the narrow device settles at the small drain
voltage that the sinks and sources are meant to keep. Over the three corners the OTA sinks keep
0.136 to 0.197 V and the PMOS sources 0.115 to 0.153 V at the ends of the output swing (gain
bench), so each two-device stack at the OTA output fits in 0.29 V at ss, 1.08 V.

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

====== ============ ============ ==== ======================================
device type         W / L        ng   purpose
====== ============ ============ ==== ======================================
M1     nmos         6.25u / 2u   5    input sink, five units
M3     nmos         10u / 1u     5    input cascode, five units
M0     nmos         0.5u / 4u    1    start-up, off in operation
M4, M5 pmos         10u / 1u,    2    vbp branch, 2 uA
                    8u / 0.5u
M6, M7 nmos         4u / 1u,     2    vbp branch sink
                    2.5u / 2u
M8, M9 pmos         2.5u / 4u,   1    vbpc composite diode, 1 uA
                    4u / 0.5u
M10,   nmos         2u / 1u,     1    vbpc branch sink
M11                 1.25u / 2u
M12,   pmos         5u / 1u,     1    vbnc branch source, 1 uA
M13                 4u / 0.5u
M14,   nmos         2u / 1u,     1    vbnc composite diode
M15                 0.5u / 4u
M16,   pmos         10u / 1u,    2    vtail source, 2 uA
M17                 8u / 0.5u
M18    nmos         2u / 1u      1    comparator tail reference
M19,   pmos         10u / 1u,    2    vtop level source, 2 uA
M20                 8u / 0.5u
M21    nmos         4u / 1u      2    replica of the follower
M22    nmos         4u / 1u      2    vtop follower
M23    nmos         2.5u / 2u    2    follower sink, 2 uA
R1     rppd         0.5u / 180u       sets vtop
R2     rppd         0.5u / 20u        vbn filter
C1     cap_cmim     45u x 45u         vtail decoupling, 3 pF
C2     cap_cmim     35u x 35u         vtop decoupling, 1.8 pF
C5     cap_cmim     26u x 26u         vbn filter, 1 pF
====== ============ ============ ==== ======================================

C3 and C4 (5 fF on vbp and ibias) are estimated wire loads.

Results
-------

All figures come from the schematic. Levels, tail current and power come from
``signoff sim signoff/weytrip.toml startup --corner CORNER``, read at the end of phase 2 of the
last cycle. Power includes the bench current.

================================== ======== ======== ========
figure                             tt       slow     fast
================================== ======== ======== ========
vbp (V)                            0.808    0.608    1.015
vbpc (V)                           0.658    0.480    0.848
vbnc (V)                           0.451    0.507    0.397
vbn (V)                            0.319    0.396    0.244
vtail (V)                          0.305    0.386    0.228
vtop (V)                           0.204    0.211    0.198
current of the tail reference (uA) 2.03     2.01     2.05
power with ibias (uW)              18.2     16.4     20.1
startup.settle_us (us)             1.49     1.49     1.49
================================== ======== ======== ========

The tail current is read from a replica of M18 in the bench whose drain copies vtail. The start-up
figure is set by the OTA output common mode, and every bias level is already within 2% when the
ramp ends.

The start-up bench at the sf and fs corners and the other crossings is in the crossings document
(2.49 us at most, at ff, 1.32 V, -40 C).

Not run: mismatch, and a supply ramp faster or slower than 10 us.
