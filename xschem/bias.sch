v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=ibias}
C {opin.sym} -600 -480 0 0 {name=p4 lab=vbp}
C {opin.sym} -600 -440 0 0 {name=p5 lab=vbpc}
C {opin.sym} -600 -400 0 0 {name=p6 lab=vbnc}
C {opin.sym} -600 -360 0 0 {name=p7 lab=vbn}
C {opin.sym} -600 -320 0 0 {name=p8 lab=vtail}
C {opin.sym} -600 -280 0 0 {name=p9 lab=vtop}

T {input stack} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_m3_d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_m3_g lab=vbnc}
C {lab_pin.sym} 20 30 0 0 {name=l_m3_s lab=in_mid}
C {lab_pin.sym} 20 0 0 0 {name=l_m3_b lab=vss}
T {cascode unit, 2u per uA} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=4u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l_m1_d lab=in_mid}
C {lab_pin.sym} -20 120 0 0 {name=l_m1_g lab=ibias}
C {lab_pin.sym} 20 150 0 0 {name=l_m1_s lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l_m1_b lab=vss}
T {sink unit, 2u per uA at l=4u like the OTA sinks} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_m0_d lab=vdda}
C {lab_pin.sym} -20 260 0 0 {name=l_m0_g lab=ibias}
C {lab_pin.sym} 20 290 0 0 {name=l_m0_s lab=vbnc}
C {lab_pin.sym} 20 260 0 0 {name=l_m0_b lab=vss}
T {start-up, off once vbnc is up} 40 250 0 0 0.2 0.2 {}
T {With vbnc at zero the bench current lifts ibias toward vdda, and M0 then pulls vbnc up. Every other branch hangs on vbnc, so the block cannot start without it.} 0 330 0 0 0.2 0.2 {}

T {vbp branch, 2 uA} 400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=M4 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l_m4_d lab=vbp_mid}
C {lab_pin.sym} 380 -360 0 0 {name=l_m4_g lab=vbp}
C {lab_pin.sym} 420 -390 0 0 {name=l_m4_s lab=vdda}
C {lab_pin.sym} 420 -360 0 0 {name=l_m4_b lab=vdda}
T {source unit, 10u per uA, deep in weak inversion} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -240 0 0 {name=M5 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -210 0 0 {name=l_m5_d lab=vbp}
C {lab_pin.sym} 380 -240 0 0 {name=l_m5_g lab=vbpc}
C {lab_pin.sym} 420 -270 0 0 {name=l_m5_s lab=vbp_mid}
C {lab_pin.sym} 420 -240 0 0 {name=l_m5_b lab=vdda}
T {cascode unit, 16u per uA, for the least saturation voltage} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_m6_d lab=vbp}
C {lab_pin.sym} 380 0 0 0 {name=l_m6_g lab=vbnc}
C {lab_pin.sym} 420 30 0 0 {name=l_m6_s lab=vbp_sink}
C {lab_pin.sym} 420 0 0 0 {name=l_m6_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M7 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 90 0 0 {name=l_m7_d lab=vbp_sink}
C {lab_pin.sym} 380 120 0 0 {name=l_m7_g lab=vbn}
C {lab_pin.sym} 420 150 0 0 {name=l_m7_s lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l_m7_b lab=vss}

T {vbpc branch, 1 uA} 800 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=M8 l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l_m8_d lab=vbpc_mid}
C {lab_pin.sym} 780 -360 0 0 {name=l_m8_g lab=vbpc}
C {lab_pin.sym} 820 -390 0 0 {name=l_m8_s lab=vdda}
C {lab_pin.sym} 820 -360 0 0 {name=l_m8_b lab=vdda}
T {sets 0.10 to 0.15 V across the sources from -40 to 85 C} 840 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M9 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l_m9_d lab=vbpc}
C {lab_pin.sym} 780 -240 0 0 {name=l_m9_g lab=vbpc}
C {lab_pin.sym} 820 -270 0 0 {name=l_m9_s lab=vbpc_mid}
C {lab_pin.sym} 820 -240 0 0 {name=l_m9_b lab=vdda}
T {cascode replica} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_m10_d lab=vbpc}
C {lab_pin.sym} 780 0 0 0 {name=l_m10_g lab=vbnc}
C {lab_pin.sym} 820 30 0 0 {name=l_m10_s lab=vbpc_sink}
C {lab_pin.sym} 820 0 0 0 {name=l_m10_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l_m11_d lab=vbpc_sink}
C {lab_pin.sym} 780 120 0 0 {name=l_m11_g lab=vbn}
C {lab_pin.sym} 820 150 0 0 {name=l_m11_s lab=vss}
C {lab_pin.sym} 820 120 0 0 {name=l_m11_b lab=vss}

T {vbnc branch, 1 uA} 1200 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -360 0 0 {name=M12 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l_m12_d lab=vbnc_source}
C {lab_pin.sym} 1180 -360 0 0 {name=l_m12_g lab=vbp}
C {lab_pin.sym} 1220 -390 0 0 {name=l_m12_s lab=vdda}
C {lab_pin.sym} 1220 -360 0 0 {name=l_m12_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=M13 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -210 0 0 {name=l_m13_d lab=vbnc}
C {lab_pin.sym} 1180 -240 0 0 {name=l_m13_g lab=vbpc}
C {lab_pin.sym} 1220 -270 0 0 {name=l_m13_s lab=vbnc_source}
C {lab_pin.sym} 1220 -240 0 0 {name=l_m13_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_m14_d lab=vbnc}
C {lab_pin.sym} 1180 0 0 0 {name=l_m14_g lab=vbnc}
C {lab_pin.sym} 1220 30 0 0 {name=l_m14_s lab=vbnc_mid}
C {lab_pin.sym} 1220 0 0 0 {name=l_m14_b lab=vss}
T {cascode replica} 1240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M15 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 90 0 0 {name=l_m15_d lab=vbnc_mid}
C {lab_pin.sym} 1180 120 0 0 {name=l_m15_g lab=vbnc}
C {lab_pin.sym} 1220 150 0 0 {name=l_m15_s lab=vss}
C {lab_pin.sym} 1220 120 0 0 {name=l_m15_b lab=vss}
T {sets 0.13 to 0.20 V across the sinks from -40 to 85 C} 1240 110 0 0 0.2 0.2 {}

T {vtail, 2 uA} 1600 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -360 0 0 {name=M16 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l_m16_d lab=vtail_source}
C {lab_pin.sym} 1580 -360 0 0 {name=l_m16_g lab=vbp}
C {lab_pin.sym} 1620 -390 0 0 {name=l_m16_s lab=vdda}
C {lab_pin.sym} 1620 -360 0 0 {name=l_m16_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -240 0 0 {name=M17 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -210 0 0 {name=l_m17_d lab=vtail}
C {lab_pin.sym} 1580 -240 0 0 {name=l_m17_g lab=vbpc}
C {lab_pin.sym} 1620 -270 0 0 {name=l_m17_s lab=vtail_source}
C {lab_pin.sym} 1620 -240 0 0 {name=l_m17_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_m18_d lab=vtail}
C {lab_pin.sym} 1580 0 0 0 {name=l_m18_g lab=vtail}
C {lab_pin.sym} 1620 30 0 0 {name=l_m18_s lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l_m18_b lab=vss}
T {comparator tail reference} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 120 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 90 0 0 {name=l_c1_t lab=vtail}
C {lab_pin.sym} 1600 150 0 0 {name=l_c1_b lab=vss}
T {3 pF, absorbs tail gate kicks} 1640 110 0 0 0.2 0.2 {}

T {vtop follower, 2 uA each} 2000 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -360 0 0 {name=M19 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l_m19_d lab=vtop_source}
C {lab_pin.sym} 1980 -360 0 0 {name=l_m19_g lab=vbp}
C {lab_pin.sym} 2020 -390 0 0 {name=l_m19_s lab=vdda}
C {lab_pin.sym} 2020 -360 0 0 {name=l_m19_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -240 0 0 {name=M20 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -210 0 0 {name=l_m20_d lab=vtop_gate}
C {lab_pin.sym} 1980 -240 0 0 {name=l_m20_g lab=vbpc}
C {lab_pin.sym} 2020 -270 0 0 {name=l_m20_s lab=vtop_source}
C {lab_pin.sym} 2020 -240 0 0 {name=l_m20_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M21 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_m21_d lab=vtop_gate}
C {lab_pin.sym} 1980 0 0 0 {name=l_m21_g lab=vtop_gate}
C {lab_pin.sym} 2020 30 0 0 {name=l_m21_s lab=vtop_level}
C {lab_pin.sym} 2020 0 0 0 {name=l_m21_b lab=vss}
T {matches M22} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 120 0 0 {name=R1 w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 90 0 0 {name=l_r1_p lab=vtop_level}
C {lab_pin.sym} 2000 150 0 0 {name=l_r1_m lab=vss}
T {rppd for its low tempco, 0.2 V at 2 uA} 2040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M22 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l_m22_d lab=vdda}
C {lab_pin.sym} 2380 0 0 0 {name=l_m22_g lab=vtop_gate}
C {lab_pin.sym} 2420 30 0 0 {name=l_m22_s lab=vtop}
C {lab_pin.sym} 2420 0 0 0 {name=l_m22_b lab=vss}
T {follower} 2440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=M23 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=l_m23_d lab=vtop}
C {lab_pin.sym} 2380 120 0 0 {name=l_m23_g lab=vbn}
C {lab_pin.sym} 2420 150 0 0 {name=l_m23_s lab=vss}
C {lab_pin.sym} 2420 120 0 0 {name=l_m23_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 260 0 0 {name=C2 model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 230 0 0 {name=l_c2_t lab=vtop}
C {lab_pin.sym} 2400 290 0 0 {name=l_c2_b lab=vss}
T {1.8 pF, holds vtop through the top-plate sampling} 2440 250 0 0 0.2 0.2 {}

T {vbn output filter} 800 440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 520 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 490 0 0 {name=l_r2_p lab=ibias}
C {lab_pin.sym} 800 550 0 0 {name=l_r2_m lab=vbn}
T {every mirror gate hangs on vbn, so ibias carries only M1, M0 and M3} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l_c5_t lab=vbn}
C {lab_pin.sym} 1200 550 0 0 {name=l_c5_b lab=vss}
T {1 pF} 1240 510 0 0 0.2 0.2 {}

T {estimated wire loads} 0 440 0 0 0.3 0.3 {}
C {capa.sym} 0 520 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 0 490 0 0 {name=l_c3_p lab=vbp}
C {lab_pin.sym} 0 550 0 0 {name=l_c3_m lab=vss}
C {capa.sym} 200 520 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 200 490 0 0 {name=l_c4_p lab=ibias}
C {lab_pin.sym} 200 550 0 0 {name=l_c4_m lab=vss}
T {vbp and ibias run to every branch} 240 510 0 0 0.2 0.2 {}
