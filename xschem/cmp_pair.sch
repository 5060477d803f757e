v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=refp}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=refn}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=lat}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=p1b}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=vtail}
C {opin.sym} -400 -400 0 0 {name=p11 lab=dhi}
C {opin.sym} -400 -360 0 0 {name=p12 lab=dlo}
T {upper comparator, trips at +VREF/4} 0 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M9_hi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset, 0.5u: pulls outa to vdda well inside the reset phase and loads it little} 50 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -570 0 0 {name=l_m9_hi_d lab=outa_hi}
C {lab_pin.sym} -20 -600 0 0 {name=l_m9_hi_g lab=latd}
C {lab_pin.sym} 20 -630 0 0 {name=l_m9_hi_s lab=vdda}
C {lab_pin.sym} 20 -600 0 0 {name=l_m9_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M10_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos, 1u/0.13u: shortest channel for regeneration, 2.2 ns decision at slow with 20 fF} 250 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -570 0 0 {name=l_m10_hi_d lab=outa_hi}
C {lab_pin.sym} 180 -600 0 0 {name=l_m10_hi_g lab=outb_hi}
C {lab_pin.sym} 220 -630 0 0 {name=l_m10_hi_s lab=vdda}
C {lab_pin.sym} 220 -600 0 0 {name=l_m10_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M11_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos, as M10} 450 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -570 0 0 {name=l_m11_hi_d lab=outb_hi}
C {lab_pin.sym} 380 -600 0 0 {name=l_m11_hi_g lab=outa_hi}
C {lab_pin.sym} 420 -630 0 0 {name=l_m11_hi_s lab=vdda}
C {lab_pin.sym} 420 -600 0 0 {name=l_m11_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M12_hi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset, as M9} 650 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -570 0 0 {name=l_m12_hi_d lab=outb_hi}
C {lab_pin.sym} 580 -600 0 0 {name=l_m12_hi_g lab=latd}
C {lab_pin.sym} 620 -630 0 0 {name=l_m12_hi_s lab=vdda}
C {lab_pin.sym} 620 -600 0 0 {name=l_m12_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M13_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {node A reset (accelerator), 1u: A at vdda before lat rises, so the pairs start saturated} 850 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -570 0 0 {name=l_m13_hi_d lab=a_hi}
C {lab_pin.sym} 780 -600 0 0 {name=l_m13_hi_g lab=latd}
C {lab_pin.sym} 820 -630 0 0 {name=l_m13_hi_s lab=vdda}
C {lab_pin.sym} 820 -600 0 0 {name=l_m13_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M14_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {node B reset, as M13} 1050 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 -570 0 0 {name=l_m14_hi_d lab=b_hi}
C {lab_pin.sym} 980 -600 0 0 {name=l_m14_hi_g lab=latd}
C {lab_pin.sym} 1020 -630 0 0 {name=l_m14_hi_s lab=vdda}
C {lab_pin.sym} 1020 -600 0 0 {name=l_m14_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M17_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer pmos, 1u: drives 20 fF of the sequencer input and wire} 1250 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -570 0 0 {name=l_m17_hi_d lab=dhi}
C {lab_pin.sym} 1180 -600 0 0 {name=l_m17_hi_g lab=outa_hi}
C {lab_pin.sym} 1220 -630 0 0 {name=l_m17_hi_s lab=vdda}
C {lab_pin.sym} 1220 -600 0 0 {name=l_m17_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=M19_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy buffer pmos, equal to M17 so outa and outb carry equal load} 1450 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -570 0 0 {name=l_m19_hi_d lab=dhi_b}
C {lab_pin.sym} 1380 -600 0 0 {name=l_m19_hi_g lab=outb_hi}
C {lab_pin.sym} 1420 -630 0 0 {name=l_m19_hi_s lab=vdda}
C {lab_pin.sym} 1420 -600 0 0 {name=l_m19_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=M8_hi l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos, 3u/0.4u: longer than minimum to lower its offset, wide enough for regeneration gm} 250 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -330 0 0 {name=l_m8_hi_d lab=outa_hi}
C {lab_pin.sym} 180 -300 0 0 {name=l_m8_hi_g lab=outb_hi}
C {lab_pin.sym} 220 -270 0 0 {name=l_m8_hi_s lab=a_hi}
C {lab_pin.sym} 220 -300 0 0 {name=l_m8_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=M7_hi l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos, as M8} 450 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -330 0 0 {name=l_m7_hi_d lab=outb_hi}
C {lab_pin.sym} 380 -300 0 0 {name=l_m7_hi_g lab=outa_hi}
C {lab_pin.sym} 420 -270 0 0 {name=l_m7_hi_s lab=b_hi}
C {lab_pin.sym} 420 -300 0 0 {name=l_m7_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M18_hi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output buffer nmos, half the pmos width for equal edges} 1250 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -330 0 0 {name=l_m18_hi_d lab=dhi}
C {lab_pin.sym} 1180 -300 0 0 {name=l_m18_hi_g lab=outa_hi}
C {lab_pin.sym} 1220 -270 0 0 {name=l_m18_hi_s lab=vss}
C {lab_pin.sym} 1220 -300 0 0 {name=l_m18_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M20_hi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy buffer nmos, as M18} 1450 -360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 -330 0 0 {name=l_m20_hi_d lab=dhi_b}
C {lab_pin.sym} 1380 -300 0 0 {name=l_m20_hi_g lab=outb_hi}
C {lab_pin.sym} 1420 -270 0 0 {name=l_m20_hi_s lab=vss}
C {lab_pin.sym} 1420 -300 0 0 {name=l_m20_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1_hi l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 8u/1u x2: long channel for matching, 16 um2 keeps its share of the 6 mV trip sigma small} 50 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l_m1_hi_d lab=a_hi}
C {lab_pin.sym} -20 0 0 0 {name=l_m1_hi_g lab=gp_hi}
C {lab_pin.sym} 20 30 0 0 {name=l_m1_hi_s lab=sin_hi}
C {lab_pin.sym} 20 0 0 0 {name=l_m1_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2_hi l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, as M1} 250 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -30 0 0 {name=l_m2_hi_d lab=b_hi}
C {lab_pin.sym} 180 0 0 0 {name=l_m2_hi_g lab=gn_hi}
C {lab_pin.sym} 220 30 0 0 {name=l_m2_hi_s lab=sin_hi}
C {lab_pin.sym} 220 0 0 0 {name=l_m2_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3_hi l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, 4u/1u: steered by 0.5 V, yet wider than 2u it lowers the trip drift with temperature (ratio sweep)} 450 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l_m3_hi_d lab=a_hi}
C {lab_pin.sym} 380 0 0 0 {name=l_m3_hi_g lab=refn}
C {lab_pin.sym} 420 30 0 0 {name=l_m3_hi_s lab=sref_hi}
C {lab_pin.sym} 420 0 0 0 {name=l_m3_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4_hi l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, as M3} 650 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 {name=l_m4_hi_d lab=b_hi}
C {lab_pin.sym} 580 0 0 0 {name=l_m4_hi_g lab=refp}
C {lab_pin.sym} 620 30 0 0 {name=l_m4_hi_s lab=sref_hi}
C {lab_pin.sym} 620 0 0 0 {name=l_m4_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5_hi l=0.7u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input tail, 21u/0.7u x4: shorter than the 1u vtail diode, so I5 rises with temperature against I6 and cuts the trip drift (ratio sweep)} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=l_m5_hi_d lab=tin_hi}
C {lab_pin.sym} -20 600 0 0 {name=l_m5_hi_g lab=vtail}
C {lab_pin.sym} 20 630 0 0 {name=l_m5_hi_s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l_m5_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M6_hi l=2u w=14.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference tail, 14.5u/2u x2: W6/W5 from the ratio sweep centres the trips at +/-125 mV, I6/I5 0.42 to 0.70} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 570 0 0 {name=l_m6_hi_d lab=tref_hi}
C {lab_pin.sym} 380 600 0 0 {name=l_m6_hi_g lab=vtail}
C {lab_pin.sym} 420 630 0 0 {name=l_m6_hi_s lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l_m6_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M15_hi l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input tail switch, 4u/0.13u: 16 mV at slow 1 ns after lat rises (32 mV at 2u), driven by lat at full swing so vtail sees no edge} 50 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=l_m15_hi_d lab=sin_hi}
C {lab_pin.sym} -20 300 0 0 {name=l_m15_hi_g lab=lat}
C {lab_pin.sym} 20 330 0 0 {name=l_m15_hi_s lab=tin_hi}
C {lab_pin.sym} 20 300 0 0 {name=l_m15_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M16_hi l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference tail switch, 3u/0.13u: 13 mV at slow 1 ns after lat rises, on the smaller I6} 450 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 270 0 0 {name=l_m16_hi_d lab=sref_hi}
C {lab_pin.sym} 380 300 0 0 {name=l_m16_hi_g lab=lat}
C {lab_pin.sym} 420 330 0 0 {name=l_m16_hi_s lab=tref_hi}
C {lab_pin.sym} 420 300 0 0 {name=l_m16_hi_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1_hi model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {input coupling, 8u x 8u: passes 0.85 of the input to the gates and sets both pairs to one common mode} 1650 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l_c1_hi_t lab=gp_hi}
C {lab_pin.sym} 1600 30 0 0 {name=l_c1_hi_b lab=inp}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C2_hi model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {input coupling, as C1} 1850 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 -30 0 0 {name=l_c2_hi_t lab=gn_hi}
C {lab_pin.sym} 1800 30 0 0 {name=l_c2_hi_b lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M21_hi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate reset nmos, 0.5u: half of a transmission gate to vrefp, cancels part of the pmos charge} 1250 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 {name=l_m21_hi_d lab=gp_hi}
C {lab_pin.sym} 1180 300 0 0 {name=l_m21_hi_g lab=p1d}
C {lab_pin.sym} 1220 330 0 0 {name=l_m21_hi_s lab=refp}
C {lab_pin.sym} 1220 300 0 0 {name=l_m21_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M22_hi l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate reset nmos, as M21} 1450 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 270 0 0 {name=l_m22_hi_d lab=gn_hi}
C {lab_pin.sym} 1380 300 0 0 {name=l_m22_hi_g lab=p1d}
C {lab_pin.sym} 1420 330 0 0 {name=l_m22_hi_s lab=refp}
C {lab_pin.sym} 1420 300 0 0 {name=l_m22_hi_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=M23_hi l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate reset pmos, 2u: passes vrefp at slow, settles the gates within phase 1} 1650 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 330 0 0 {name=l_m23_hi_d lab=gp_hi}
C {lab_pin.sym} 1580 300 0 0 {name=l_m23_hi_g lab=p1db}
C {lab_pin.sym} 1620 270 0 0 {name=l_m23_hi_s lab=refp}
C {lab_pin.sym} 1620 300 0 0 {name=l_m23_hi_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=M24_hi l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate reset pmos, as M23} 1850 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 330 0 0 {name=l_m24_hi_d lab=gn_hi}
C {lab_pin.sym} 1780 300 0 0 {name=l_m24_hi_g lab=p1db}
C {lab_pin.sym} 1820 270 0 0 {name=l_m24_hi_s lab=refp}
C {lab_pin.sym} 1820 300 0 0 {name=l_m24_hi_b lab=vdda}
T {lower comparator, trips at -VREF/4} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9_lo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset, 0.5u: pulls outa to vdda well inside the reset phase and loads it little} 50 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 830 0 0 {name=l_m9_lo_d lab=outa_lo}
C {lab_pin.sym} -20 800 0 0 {name=l_m9_lo_g lab=latd}
C {lab_pin.sym} 20 770 0 0 {name=l_m9_lo_s lab=vdda}
C {lab_pin.sym} 20 800 0 0 {name=l_m9_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M10_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos, 1u/0.13u: shortest channel for regeneration, 2.2 ns decision at slow with 20 fF} 250 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 830 0 0 {name=l_m10_lo_d lab=outa_lo}
C {lab_pin.sym} 180 800 0 0 {name=l_m10_lo_g lab=outb_lo}
C {lab_pin.sym} 220 770 0 0 {name=l_m10_lo_s lab=vdda}
C {lab_pin.sym} 220 800 0 0 {name=l_m10_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M11_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch pmos, as M10} 450 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 830 0 0 {name=l_m11_lo_d lab=outb_lo}
C {lab_pin.sym} 380 800 0 0 {name=l_m11_lo_g lab=outa_lo}
C {lab_pin.sym} 420 770 0 0 {name=l_m11_lo_s lab=vdda}
C {lab_pin.sym} 420 800 0 0 {name=l_m11_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=M12_lo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output reset, as M9} 650 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 830 0 0 {name=l_m12_lo_d lab=outb_lo}
C {lab_pin.sym} 580 800 0 0 {name=l_m12_lo_g lab=latd}
C {lab_pin.sym} 620 770 0 0 {name=l_m12_lo_s lab=vdda}
C {lab_pin.sym} 620 800 0 0 {name=l_m12_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M13_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {node A reset (accelerator), 1u: A at vdda before lat rises, so the pairs start saturated} 850 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 830 0 0 {name=l_m13_lo_d lab=a_lo}
C {lab_pin.sym} 780 800 0 0 {name=l_m13_lo_g lab=latd}
C {lab_pin.sym} 820 770 0 0 {name=l_m13_lo_s lab=vdda}
C {lab_pin.sym} 820 800 0 0 {name=l_m13_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=M14_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {node B reset, as M13} 1050 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 830 0 0 {name=l_m14_lo_d lab=b_lo}
C {lab_pin.sym} 980 800 0 0 {name=l_m14_lo_g lab=latd}
C {lab_pin.sym} 1020 770 0 0 {name=l_m14_lo_s lab=vdda}
C {lab_pin.sym} 1020 800 0 0 {name=l_m14_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M17_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output buffer pmos, 1u: drives 20 fF of the sequencer input and wire} 1250 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 830 0 0 {name=l_m17_lo_d lab=dlo}
C {lab_pin.sym} 1180 800 0 0 {name=l_m17_lo_g lab=outa_lo}
C {lab_pin.sym} 1220 770 0 0 {name=l_m17_lo_s lab=vdda}
C {lab_pin.sym} 1220 800 0 0 {name=l_m17_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M19_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy buffer pmos, equal to M17 so outa and outb carry equal load} 1450 740 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 830 0 0 {name=l_m19_lo_d lab=dlo_b}
C {lab_pin.sym} 1380 800 0 0 {name=l_m19_lo_g lab=outb_lo}
C {lab_pin.sym} 1420 770 0 0 {name=l_m19_lo_s lab=vdda}
C {lab_pin.sym} 1420 800 0 0 {name=l_m19_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=M8_lo l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos, 3u/0.4u: longer than minimum to lower its offset, wide enough for regeneration gm} 250 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1070 0 0 {name=l_m8_lo_d lab=outa_lo}
C {lab_pin.sym} 180 1100 0 0 {name=l_m8_lo_g lab=outb_lo}
C {lab_pin.sym} 220 1130 0 0 {name=l_m8_lo_s lab=a_lo}
C {lab_pin.sym} 220 1100 0 0 {name=l_m8_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M7_lo l=0.4u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch nmos, as M8} 450 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1070 0 0 {name=l_m7_lo_d lab=outb_lo}
C {lab_pin.sym} 380 1100 0 0 {name=l_m7_lo_g lab=outa_lo}
C {lab_pin.sym} 420 1130 0 0 {name=l_m7_lo_s lab=b_lo}
C {lab_pin.sym} 420 1100 0 0 {name=l_m7_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M18_lo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output buffer nmos, half the pmos width for equal edges} 1250 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1070 0 0 {name=l_m18_lo_d lab=dlo}
C {lab_pin.sym} 1180 1100 0 0 {name=l_m18_lo_g lab=outa_lo}
C {lab_pin.sym} 1220 1130 0 0 {name=l_m18_lo_s lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=l_m18_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=M20_lo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy buffer nmos, as M18} 1450 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1070 0 0 {name=l_m20_lo_d lab=dlo_b}
C {lab_pin.sym} 1380 1100 0 0 {name=l_m20_lo_g lab=outb_lo}
C {lab_pin.sym} 1420 1130 0 0 {name=l_m20_lo_s lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=l_m20_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M1_lo l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, 8u/1u x2: long channel for matching, 16 um2 keeps its share of the 6 mV trip sigma small} 50 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 0 {name=l_m1_lo_d lab=a_lo}
C {lab_pin.sym} -20 1400 0 0 {name=l_m1_lo_g lab=gp_lo}
C {lab_pin.sym} 20 1430 0 0 {name=l_m1_lo_s lab=sin_lo}
C {lab_pin.sym} 20 1400 0 0 {name=l_m1_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M2_lo l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, as M1} 250 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1370 0 0 {name=l_m2_lo_d lab=b_lo}
C {lab_pin.sym} 180 1400 0 0 {name=l_m2_lo_g lab=gn_lo}
C {lab_pin.sym} 220 1430 0 0 {name=l_m2_lo_s lab=sin_lo}
C {lab_pin.sym} 220 1400 0 0 {name=l_m2_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M3_lo l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, 4u/1u: steered by 0.5 V, yet wider than 2u it lowers the trip drift with temperature (ratio sweep)} 450 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1370 0 0 {name=l_m3_lo_d lab=a_lo}
C {lab_pin.sym} 380 1400 0 0 {name=l_m3_lo_g lab=refp}
C {lab_pin.sym} 420 1430 0 0 {name=l_m3_lo_s lab=sref_lo}
C {lab_pin.sym} 420 1400 0 0 {name=l_m3_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=M4_lo l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, as M3} 650 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1370 0 0 {name=l_m4_lo_d lab=b_lo}
C {lab_pin.sym} 580 1400 0 0 {name=l_m4_lo_g lab=refn}
C {lab_pin.sym} 620 1430 0 0 {name=l_m4_lo_s lab=sref_lo}
C {lab_pin.sym} 620 1400 0 0 {name=l_m4_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M5_lo l=0.7u w=21u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input tail, 21u/0.7u x4: shorter than the 1u vtail diode, so I5 rises with temperature against I6 and cuts the trip drift (ratio sweep)} 50 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1970 0 0 {name=l_m5_lo_d lab=tin_lo}
C {lab_pin.sym} -20 2000 0 0 {name=l_m5_lo_g lab=vtail}
C {lab_pin.sym} 20 2030 0 0 {name=l_m5_lo_s lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l_m5_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M6_lo l=2u w=14.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference tail, 14.5u/2u x2: W6/W5 from the ratio sweep centres the trips at +/-125 mV, I6/I5 0.42 to 0.70} 450 1940 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1970 0 0 {name=l_m6_lo_d lab=tref_lo}
C {lab_pin.sym} 380 2000 0 0 {name=l_m6_lo_g lab=vtail}
C {lab_pin.sym} 420 2030 0 0 {name=l_m6_lo_s lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l_m6_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M15_lo l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input tail switch, 4u/0.13u: 16 mV at slow 1 ns after lat rises (32 mV at 2u), driven by lat at full swing so vtail sees no edge} 50 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1670 0 0 {name=l_m15_lo_d lab=sin_lo}
C {lab_pin.sym} -20 1700 0 0 {name=l_m15_lo_g lab=lat}
C {lab_pin.sym} 20 1730 0 0 {name=l_m15_lo_s lab=tin_lo}
C {lab_pin.sym} 20 1700 0 0 {name=l_m15_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=M16_lo l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference tail switch, 3u/0.13u: 13 mV at slow 1 ns after lat rises, on the smaller I6} 450 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1670 0 0 {name=l_m16_lo_d lab=sref_lo}
C {lab_pin.sym} 380 1700 0 0 {name=l_m16_lo_g lab=lat}
C {lab_pin.sym} 420 1730 0 0 {name=l_m16_lo_s lab=tref_lo}
C {lab_pin.sym} 420 1700 0 0 {name=l_m16_lo_b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=C1_lo model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {input coupling, 8u x 8u: passes 0.85 of the input to the gates and sets both pairs to one common mode} 1650 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 1370 0 0 {name=l_c1_lo_t lab=gp_lo}
C {lab_pin.sym} 1600 1430 0 0 {name=l_c1_lo_b lab=inp}
C {sg13g2_pr/cap_cmim.sym} 1800 1400 0 0 {name=C2_lo model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {input coupling, as C1} 1850 1340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1800 1370 0 0 {name=l_c2_lo_t lab=gn_lo}
C {lab_pin.sym} 1800 1430 0 0 {name=l_c2_lo_b lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=M21_lo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate reset nmos, 0.5u: half of a transmission gate to vrefp, cancels part of the pmos charge} 1250 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1670 0 0 {name=l_m21_lo_d lab=gp_lo}
C {lab_pin.sym} 1180 1700 0 0 {name=l_m21_lo_g lab=p1d}
C {lab_pin.sym} 1220 1730 0 0 {name=l_m21_lo_s lab=refp}
C {lab_pin.sym} 1220 1700 0 0 {name=l_m21_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1700 0 0 {name=M22_lo l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gate reset nmos, as M21} 1450 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1670 0 0 {name=l_m22_lo_d lab=gn_lo}
C {lab_pin.sym} 1380 1700 0 0 {name=l_m22_lo_g lab=p1d}
C {lab_pin.sym} 1420 1730 0 0 {name=l_m22_lo_s lab=refp}
C {lab_pin.sym} 1420 1700 0 0 {name=l_m22_lo_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1700 0 0 {name=M23_lo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate reset pmos, 2u: passes vrefp at slow, settles the gates within phase 1} 1650 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1730 0 0 {name=l_m23_lo_d lab=gp_lo}
C {lab_pin.sym} 1580 1700 0 0 {name=l_m23_lo_g lab=p1db}
C {lab_pin.sym} 1620 1670 0 0 {name=l_m23_lo_s lab=refp}
C {lab_pin.sym} 1620 1700 0 0 {name=l_m23_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1700 0 0 {name=M24_lo l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate reset pmos, as M23} 1850 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1730 0 0 {name=l_m24_lo_d lab=gn_lo}
C {lab_pin.sym} 1780 1700 0 0 {name=l_m24_lo_g lab=p1db}
C {lab_pin.sym} 1820 1670 0 0 {name=l_m24_lo_s lab=refp}
C {lab_pin.sym} 1820 1700 0 0 {name=l_m24_lo_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -600 0 0 {name=M31 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {lat inverter, slow 0.3u/2u pull-down: latd rises late, so A and B are held at vdda while the tails start} 2650 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -630 0 0 {name=l_m31_d lab=latm}
C {lab_pin.sym} 2580 -600 0 0 {name=l_m31_g lab=lat}
C {lab_pin.sym} 2620 -570 0 0 {name=l_m31_s lab=vss}
C {lab_pin.sym} 2620 -600 0 0 {name=l_m31_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -800 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {lat inverter pull-up, 1u: latd falls fast when lat falls} 2650 -860 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -770 0 0 {name=l_m32_d lab=latm}
C {lab_pin.sym} 2580 -800 0 0 {name=l_m32_g lab=lat}
C {lab_pin.sym} 2620 -830 0 0 {name=l_m32_s lab=vdda}
C {lab_pin.sym} 2620 -800 0 0 {name=l_m32_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latd driver nmos, 1u: half the pmos width for equal edges} 2850 -660 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -630 0 0 {name=l_m33_d lab=latd}
C {lab_pin.sym} 2780 -600 0 0 {name=l_m33_g lab=latm}
C {lab_pin.sym} 2820 -570 0 0 {name=l_m33_s lab=vss}
C {lab_pin.sym} 2820 -600 0 0 {name=l_m33_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -800 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latd driver pmos, 2u: drives the eight reset gates of both comparators} 2850 -860 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -770 0 0 {name=l_m34_d lab=latd}
C {lab_pin.sym} 2780 -800 0 0 {name=l_m34_g lab=latm}
C {lab_pin.sym} 2820 -830 0 0 {name=l_m34_s lab=vdda}
C {lab_pin.sym} 2820 -800 0 0 {name=l_m34_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {p1 inverter pull-down, 1u: the gate reset starts as soon as p1 rises} 2650 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -230 0 0 {name=l_m35_d lab=p1db}
C {lab_pin.sym} 2580 -200 0 0 {name=l_m35_g lab=p1}
C {lab_pin.sym} 2620 -170 0 0 {name=l_m35_s lab=vss}
C {lab_pin.sym} 2620 -200 0 0 {name=l_m35_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=M36 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow 0.3u/3u pull-up: the drawn gate reset ends 4.5 to 6.3 ns after p1 falls, past the latch reset and 1 ns before p2} 2650 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 -370 0 0 {name=l_m36_d lab=p1db}
C {lab_pin.sym} 2580 -400 0 0 {name=l_m36_g lab=p1}
C {lab_pin.sym} 2620 -430 0 0 {name=l_m36_s lab=vdda}
C {lab_pin.sym} 2620 -400 0 0 {name=l_m36_b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {p1d driver nmos, 0.5u: half the pmos width, the reset nmos gates are small} 2850 -260 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -230 0 0 {name=l_m37_d lab=p1d}
C {lab_pin.sym} 2780 -200 0 0 {name=l_m37_g lab=p1db}
C {lab_pin.sym} 2820 -170 0 0 {name=l_m37_s lab=vss}
C {lab_pin.sym} 2820 -200 0 0 {name=l_m37_b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {p1d driver pmos, 1u: drives the four reset nmos and their pmos complements through p1db} 2850 -460 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -370 0 0 {name=l_m38_d lab=p1d}
C {lab_pin.sym} 2780 -400 0 0 {name=l_m38_g lab=p1db}
C {lab_pin.sym} 2820 -430 0 0 {name=l_m38_s lab=vdda}
C {lab_pin.sym} 2820 -400 0 0 {name=l_m38_b lab=vdda}
