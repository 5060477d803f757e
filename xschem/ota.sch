v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -640 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -600 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=vbp}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=vbpc}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=vbnc}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=vbn}
C {ipin.sym} -600 -400 0 0 {name=p11 lab=vrefp}
C {ipin.sym} -600 -360 0 0 {name=p12 lab=vrefn}
C {ipin.sym} -600 -320 0 0 {name=p13 lab=p1}
C {ipin.sym} -600 -280 0 0 {name=p14 lab=p1b}
C {ipin.sym} -600 -240 0 0 {name=p15 lab=p2}
C {ipin.sym} -600 -200 0 0 {name=p16 lab=p2b}

T {input pair and tail} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M1 l=1u w=115u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l_m1_d lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l_m1_g lab=vbp}
C {lab_pin.sym} 20 -430 0 0 {name=l_m1_s lab=vdda}
C {lab_pin.sym} 20 -400 0 0 {name=l_m1_b lab=vdda}
T {23 source fingers, 11.5 uA in the bias units, since its 0.4 to 0.5 V drop adds 5%} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -280 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 0 {name=l_m2_d lab=foldn}
C {lab_pin.sym} 380 -280 0 0 {name=l_m2_g lab=inp}
C {lab_pin.sym} 420 -310 0 0 {name=l_m2_s lab=tail}
C {lab_pin.sym} 420 -280 0 0 {name=l_m2_b lab=vdda}
T {at least 110 uS, near weak inversion, four times the area of 16u / 0.5u for offset} 440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=M3 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 0 {name=l_m3_d lab=foldp}
C {lab_pin.sym} 780 -280 0 0 {name=l_m3_g lab=inn}
C {lab_pin.sym} 820 -310 0 0 {name=l_m3_s lab=tail}
C {lab_pin.sym} 820 -280 0 0 {name=l_m3_b lab=vdda}

T {folding sinks} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_m4_d lab=foldp}
C {lab_pin.sym} -20 0 0 0 {name=l_m4_g lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l_m4_s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_m4_b lab=vss}
T {six sink units, the bias block's 2u fingers at l=4u, so the ratio holds at every corner} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=4u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_m5_d lab=foldn}
C {lab_pin.sym} 380 0 0 0 {name=l_m5_g lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l_m5_s lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l_m5_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M6 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l_m6_d lab=foldp}
C {lab_pin.sym} 780 0 0 0 {name=l_m6_g lab=cmfb_gate}
C {lab_pin.sym} 820 30 0 0 {name=l_m6_s lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_m6_b lab=vss}
T {four sink units under cmfb, two fifths of the sink} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M7 l=4u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_m7_d lab=foldn}
C {lab_pin.sym} 1180 0 0 0 {name=l_m7_g lab=cmfb_gate}
C {lab_pin.sym} 1220 30 0 0 {name=l_m7_s lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_m7_b lab=vss}

T {output stacks} 1600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M12 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -370 0 0 {name=l_m12_d lab=sourcep}
C {lab_pin.sym} 1580 -400 0 0 {name=l_m12_g lab=vbp}
C {lab_pin.sym} 1620 -430 0 0 {name=l_m12_s lab=vdda}
C {lab_pin.sym} 1620 -400 0 0 {name=l_m12_b lab=vdda}
T {four source units, 4 uA, so the cascode holds its gain near the top of the swing} 1640 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M13 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l_m13_d lab=sourcen}
C {lab_pin.sym} 1980 -400 0 0 {name=l_m13_g lab=vbp}
C {lab_pin.sym} 2020 -430 0 0 {name=l_m13_s lab=vdda}
C {lab_pin.sym} 2020 -400 0 0 {name=l_m13_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -280 0 0 {name=M10 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -250 0 0 {name=l_m10_d lab=outp}
C {lab_pin.sym} 1580 -280 0 0 {name=l_m10_g lab=vbpc}
C {lab_pin.sym} 1620 -310 0 0 {name=l_m10_s lab=sourcep}
C {lab_pin.sym} 1620 -280 0 0 {name=l_m10_b lab=vdda}
T {four cascode units, in weak inversion for the least saturation voltage} 1640 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -280 0 0 {name=M11 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 0 {name=l_m11_d lab=outn}
C {lab_pin.sym} 1980 -280 0 0 {name=l_m11_g lab=vbpc}
C {lab_pin.sym} 2020 -310 0 0 {name=l_m11_s lab=sourcen}
C {lab_pin.sym} 2020 -280 0 0 {name=l_m11_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M8 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l_m8_d lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l_m8_g lab=boostp}
C {lab_pin.sym} 1620 30 0 0 {name=l_m8_s lab=foldp}
C {lab_pin.sym} 1620 0 0 0 {name=l_m8_b lab=vss}
T {boosted, nmos gm ro is about 30} 1640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M9 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l_m9_d lab=outn}
C {lab_pin.sym} 1980 0 0 0 {name=l_m9_g lab=boostn}
C {lab_pin.sym} 2020 30 0 0 {name=l_m9_s lab=foldn}
C {lab_pin.sym} 2020 0 0 0 {name=l_m9_b lab=vss}

T {folding level reference} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l_m14_d lab=vdda}
C {lab_pin.sym} -20 280 0 0 {name=l_m14_g lab=vbnc}
C {lab_pin.sym} 20 310 0 0 {name=l_m14_s lab=fold_reference}
C {lab_pin.sym} 20 280 0 0 {name=l_m14_b lab=vss}
T {cascode unit replica} 40 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M15 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l_m15_d lab=fold_reference}
C {lab_pin.sym} -20 400 0 0 {name=l_m15_g lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l_m15_s lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l_m15_b lab=vss}
T {one sink unit} 40 390 0 0 0.2 0.2 {}

T {cascode boost amplifiers} 400 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 280 0 0 {name=M16 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 310 0 0 {name=l_m16_d lab=boost_tailp}
C {lab_pin.sym} 380 280 0 0 {name=l_m16_g lab=vbp}
C {lab_pin.sym} 420 250 0 0 {name=l_m16_s lab=vdda}
C {lab_pin.sym} 420 280 0 0 {name=l_m16_b lab=vdda}
T {one source unit} 440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l_m17_d lab=boost_mirrorp}
C {lab_pin.sym} 780 400 0 0 {name=l_m17_g lab=fold_reference}
C {lab_pin.sym} 820 370 0 0 {name=l_m17_s lab=boost_tailp}
C {lab_pin.sym} 820 400 0 0 {name=l_m17_b lab=vdda}
T {high vgs for output range} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M18 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l_m18_d lab=boostp}
C {lab_pin.sym} 1180 400 0 0 {name=l_m18_g lab=foldp}
C {lab_pin.sym} 1220 370 0 0 {name=l_m18_s lab=boost_tailp}
C {lab_pin.sym} 1220 400 0 0 {name=l_m18_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=M19 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l_m19_d lab=boost_mirrorp}
C {lab_pin.sym} 780 560 0 0 {name=l_m19_g lab=boost_mirrorp}
C {lab_pin.sym} 820 590 0 0 {name=l_m19_s lab=vss}
C {lab_pin.sym} 820 560 0 0 {name=l_m19_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=M20 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l_m20_d lab=boostp}
C {lab_pin.sym} 1180 560 0 0 {name=l_m20_g lab=boost_mirrorp}
C {lab_pin.sym} 1220 590 0 0 {name=l_m20_s lab=vss}
C {lab_pin.sym} 1220 560 0 0 {name=l_m20_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 0 {name=M21 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 310 0 0 {name=l_m21_d lab=boost_tailn}
C {lab_pin.sym} 1580 280 0 0 {name=l_m21_g lab=vbp}
C {lab_pin.sym} 1620 250 0 0 {name=l_m21_s lab=vdda}
C {lab_pin.sym} 1620 280 0 0 {name=l_m21_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M22 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 0 {name=l_m22_d lab=boost_mirrorn}
C {lab_pin.sym} 1980 400 0 0 {name=l_m22_g lab=fold_reference}
C {lab_pin.sym} 2020 370 0 0 {name=l_m22_s lab=boost_tailn}
C {lab_pin.sym} 2020 400 0 0 {name=l_m22_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=M23 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l_m23_d lab=boostn}
C {lab_pin.sym} 2380 400 0 0 {name=l_m23_g lab=foldn}
C {lab_pin.sym} 2420 370 0 0 {name=l_m23_s lab=boost_tailn}
C {lab_pin.sym} 2420 400 0 0 {name=l_m23_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=M24 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 0 {name=l_m24_d lab=boost_mirrorn}
C {lab_pin.sym} 1980 560 0 0 {name=l_m24_g lab=boost_mirrorn}
C {lab_pin.sym} 2020 590 0 0 {name=l_m24_s lab=vss}
C {lab_pin.sym} 2020 560 0 0 {name=l_m24_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 560 0 0 {name=M25 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 530 0 0 {name=l_m25_d lab=boostn}
C {lab_pin.sym} 2380 560 0 0 {name=l_m25_g lab=boost_mirrorn}
C {lab_pin.sym} 2420 590 0 0 {name=l_m25_s lab=vss}
C {lab_pin.sym} 2420 560 0 0 {name=l_m25_b lab=vss}

T {output reset in phase 1} 2400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -280 0 0 {name=M26 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -310 0 0 {name=l_m26_d lab=outp}
C {lab_pin.sym} 2380 -280 0 0 {name=l_m26_g lab=p1}
C {lab_pin.sym} 2420 -250 0 0 {name=l_m26_s lab=outn}
C {lab_pin.sym} 2420 -280 0 0 {name=l_m26_b lab=vss}
T {l=0.3u has the least dead band} 2440 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -280 0 0 {name=M27 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -250 0 0 {name=l_m27_d lab=outp}
C {lab_pin.sym} 2780 -280 0 0 {name=l_m27_g lab=p1b}
C {lab_pin.sym} 2820 -310 0 0 {name=l_m27_s lab=outn}
C {lab_pin.sym} 2820 -280 0 0 {name=l_m27_b lab=vdda}

T {common-mode feedback} 0 680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l_c1_t lab=cmfb}
C {lab_pin.sym} 0 790 0 0 {name=l_c1_b lab=outp}
T {0.1 pF sense} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 730 0 0 {name=l_c2_t lab=cmfb}
C {lab_pin.sym} 200 790 0 0 {name=l_c2_b lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 760 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 730 0 0 {name=l_c3_t lab=cap_gatep}
C {lab_pin.sym} 400 790 0 0 {name=l_c3_b lab=cap_outp}
T {equal to sense, halves the error each cycle} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 760 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 730 0 0 {name=l_c4_t lab=cap_gaten}
C {lab_pin.sym} 600 790 0 0 {name=l_c4_b lab=cap_outn}
C {sg13g2_pr/rppd.sym} 800 760 0 0 {name=R1 w=0.5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 730 0 0 {name=l_r1_p lab=cmfb}
C {lab_pin.sym} 800 790 0 0 {name=l_r1_m lab=cmfb_gate}
T {1.2 kOhm, where the stability bench breaks the loop} 840 750 0 0 0.2 0.2 {}
T {The refresh caps are charged in phase 2 and shared in phase 1, while the outputs are shorted, so their differential kick never reaches the amplify phase.} 0 830 0 0 0.2 0.2 {}

T {share in phase 1} 1200 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=M28 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 730 0 0 {name=l_m28_d lab=cap_outp}
C {lab_pin.sym} 1180 760 0 0 {name=l_m28_g lab=p1}
C {lab_pin.sym} 1220 790 0 0 {name=l_m28_s lab=outp}
C {lab_pin.sym} 1220 760 0 0 {name=l_m28_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 760 0 0 {name=M29 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 790 0 0 {name=l_m29_d lab=cap_outp}
C {lab_pin.sym} 1580 760 0 0 {name=l_m29_g lab=p1b}
C {lab_pin.sym} 1620 730 0 0 {name=l_m29_s lab=outp}
C {lab_pin.sym} 1620 760 0 0 {name=l_m29_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 760 0 0 {name=M30 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 0 {name=l_m30_d lab=cap_outn}
C {lab_pin.sym} 1980 760 0 0 {name=l_m30_g lab=p1}
C {lab_pin.sym} 2020 790 0 0 {name=l_m30_s lab=outn}
C {lab_pin.sym} 2020 760 0 0 {name=l_m30_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 760 0 0 {name=M31 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 790 0 0 {name=l_m31_d lab=cap_outn}
C {lab_pin.sym} 2380 760 0 0 {name=l_m31_g lab=p1b}
C {lab_pin.sym} 2420 730 0 0 {name=l_m31_s lab=outn}
C {lab_pin.sym} 2420 760 0 0 {name=l_m31_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 760 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 730 0 0 {name=l_m32_d lab=cap_gatep}
C {lab_pin.sym} 2780 760 0 0 {name=l_m32_g lab=p1}
C {lab_pin.sym} 2820 790 0 0 {name=l_m32_s lab=cmfb}
C {lab_pin.sym} 2820 760 0 0 {name=l_m32_b lab=vss}
T {short and narrow, little charge into cmfb} 2840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 760 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 730 0 0 {name=l_m33_d lab=cap_gaten}
C {lab_pin.sym} 3180 760 0 0 {name=l_m33_g lab=p1}
C {lab_pin.sym} 3220 790 0 0 {name=l_m33_s lab=cmfb}
C {lab_pin.sym} 3220 760 0 0 {name=l_m33_b lab=vss}

T {refresh in phase 2} 1200 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M34 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l_m34_d lab=cap_outp}
C {lab_pin.sym} 1180 1000 0 0 {name=l_m34_g lab=p2b}
C {lab_pin.sym} 1220 970 0 0 {name=l_m34_s lab=vrefp}
C {lab_pin.sym} 1220 1000 0 0 {name=l_m34_b lab=vdda}
T {pmos to vrefp} 1240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M35 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l_m35_d lab=cap_outn}
C {lab_pin.sym} 1580 1000 0 0 {name=l_m35_g lab=p2}
C {lab_pin.sym} 1620 1030 0 0 {name=l_m35_s lab=vrefn}
C {lab_pin.sym} 1620 1000 0 0 {name=l_m35_b lab=vss}
T {nmos to vrefn} 1640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l_m36_d lab=cap_gatep}
C {lab_pin.sym} 1980 1000 0 0 {name=l_m36_g lab=p2}
C {lab_pin.sym} 2020 1030 0 0 {name=l_m36_s lab=vbn}
C {lab_pin.sym} 2020 1000 0 0 {name=l_m36_b lab=vss}
T {short and narrow, little charge into the refresh caps} 2040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l_m37_d lab=cap_gaten}
C {lab_pin.sym} 2380 1000 0 0 {name=l_m37_g lab=p2}
C {lab_pin.sym} 2420 1030 0 0 {name=l_m37_s lab=vbn}
C {lab_pin.sym} 2420 1000 0 0 {name=l_m37_b lab=vss}

T {output compensation} 3200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -280 0 0 {name=C7 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -310 0 0 {name=l_c7_t lab=outp}
C {lab_pin.sym} 3200 -250 0 0 {name=l_c7_b lab=vss}
T {0.39 pF, sets the hold margin at slow, doubled with the larger input pair and sinks} 3240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -280 0 0 {name=C8 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -310 0 0 {name=l_c8_t lab=outn}
C {lab_pin.sym} 3600 -250 0 0 {name=l_c8_b lab=vss}

T {estimated wire loads} 0 920 0 0 0.3 0.3 {}
C {capa.sym} 0 1000 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 0 970 0 0 {name=l_c5_p lab=outp}
C {lab_pin.sym} 0 1030 0 0 {name=l_c5_m lab=vss}
C {capa.sym} 200 1000 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 200 970 0 0 {name=l_c6_p lab=outn}
C {lab_pin.sym} 200 1030 0 0 {name=l_c6_m lab=vss}
T {outputs fan out to both banks} 240 990 0 0 0.2 0.2 {}
