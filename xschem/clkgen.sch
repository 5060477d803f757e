v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=p1}
C {opin.sym} -400 160 0 0 {name=p5 lab=p1b}
C {opin.sym} -400 200 0 0 {name=p6 lab=p1e}
C {opin.sym} -400 240 0 0 {name=p7 lab=p1eb}
C {opin.sym} -400 280 0 0 {name=p8 lab=p2}
C {opin.sym} -400 320 0 0 {name=p9 lab=p2b}
C {opin.sym} -400 360 0 0 {name=p10 lab=p2e}
C {opin.sym} -400 400 0 0 {name=p11 lab=p2eb}
C {opin.sym} -400 440 0 0 {name=p12 lab=lat}

T {clock input buffer} -20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: input inverter,
ckb drives the lat
delay, the p1e nor and
ck} -20 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=lM1d lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=lM1g lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=lM1s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=lM1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u, pmos 2x nmos for
equal edges} 180 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 30 0 0 {name=lM2d lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=clk}
C {lab_pin.sym} 220 -30 0 0 {name=lM2s lab=vdda}
C {lab_pin.sym} 220 0 0 0 {name=lM2b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5u: ck drives the p2e
nor} 380 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=lM3d lab=ck}
C {lab_pin.sym} 380 0 0 0 {name=lM3g lab=ckb}
C {lab_pin.sym} 420 30 0 0 {name=lM3s lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=lM3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u, pmos 2x nmos for
equal edges} 580 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 30 0 0 {name=lM4d lab=ck}
C {lab_pin.sym} 580 0 0 0 {name=lM4g lab=ckb}
C {lab_pin.sym} 620 -30 0 0 {name=lM4s lab=vdda}
C {lab_pin.sym} 620 0 0 0 {name=lM4b lab=vdda}

T {lat fall delay} -20 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=2u: weak, delay tracks
over corners} -20 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 {name=lM5d lab=ckx}
C {lab_pin.sym} -20 300 0 0 {name=lM5g lab=ckb}
C {lab_pin.sym} 20 330 0 0 {name=lM5s lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=lM5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M6 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=2u, pmos 2x nmos} 180 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 330 0 0 {name=lM6d lab=ckx}
C {lab_pin.sym} 180 300 0 0 {name=lM6g lab=ckb}
C {lab_pin.sym} 220 270 0 0 {name=lM6s lab=vdda}
C {lab_pin.sym} 220 300 0 0 {name=lM6b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C1 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
T {4.6u square, 32 fF: lat
falls 1.85 ns after clk
at fast} 380 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 270 0 0 {name=lC1p lab=ckx}
C {lab_pin.sym} 400 330 0 0 {name=lC1m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min inverter restores
the slow edge} 580 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 {name=lM7d lab=ckdb}
C {lab_pin.sym} 580 300 0 0 {name=lM7g lab=ckx}
C {lab_pin.sym} 620 330 0 0 {name=lM7s lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=lM7b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 780 350 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 330 0 0 {name=lM8d lab=ckdb}
C {lab_pin.sym} 780 300 0 0 {name=lM8g lab=ckx}
C {lab_pin.sym} 820 270 0 0 {name=lM8s lab=vdda}
C {lab_pin.sym} 820 300 0 0 {name=lM8b lab=vdda}

T {lat gate and driver} -20 520 0 0 0.3 0.3 {}
T {lat rises only once p2e is low} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the lat nor} -20 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 {name=lM9d lab=latx}
C {lab_pin.sym} -20 600 0 0 {name=lM9g lab=p2e}
C {lab_pin.sym} 20 630 0 0 {name=lM9s lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=lM9b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the lat nor} 180 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=lM10d lab=latx}
C {lab_pin.sym} 180 600 0 0 {name=lM10g lab=ckdb}
C {lab_pin.sym} 220 630 0 0 {name=lM10s lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=lM10b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u: two in series, 2x
a 0.6u pmos} 380 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 630 0 0 {name=lM11d lab=latm}
C {lab_pin.sym} 380 600 0 0 {name=lM11g lab=p2e}
C {lab_pin.sym} 420 570 0 0 {name=lM11s lab=vdda}
C {lab_pin.sym} 420 600 0 0 {name=lM11b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u: two in series, 2x
a 0.6u pmos} 580 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 630 0 0 {name=lM12d lab=latx}
C {lab_pin.sym} 580 600 0 0 {name=lM12g lab=ckdb}
C {lab_pin.sym} 620 570 0 0 {name=lM12s lab=latm}
C {lab_pin.sym} 620 600 0 0 {name=lM12b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: predriver of the
lat buffer} 780 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 570 0 0 {name=lM13d lab=latn}
C {lab_pin.sym} 780 600 0 0 {name=lM13g lab=latx}
C {lab_pin.sym} 820 630 0 0 {name=lM13s lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=lM13b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 980 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 630 0 0 {name=lM14d lab=latn}
C {lab_pin.sym} 980 600 0 0 {name=lM14g lab=latx}
C {lab_pin.sym} 1020 570 0 0 {name=lM14s lab=vdda}
C {lab_pin.sym} 1020 600 0 0 {name=lM14b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u: lat drives four 2u
comparator tail switches
and the long-l delay
gates} 1180 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=lM15d lab=lat}
C {lab_pin.sym} 1180 600 0 0 {name=lM15g lab=latn}
C {lab_pin.sym} 1220 630 0 0 {name=lM15s lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=lM15b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u, pmos 2x nmos for
equal edges} 1380 650 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 630 0 0 {name=lM16d lab=lat}
C {lab_pin.sym} 1380 600 0 0 {name=lM16g lab=latn}
C {lab_pin.sym} 1420 570 0 0 {name=lM16s lab=vdda}
C {lab_pin.sym} 1420 600 0 0 {name=lM16b lab=vdda}

T {fast lat delay, sets when p2 rises} -20 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M17 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=2u: weak, one of two
32 fF delay stages} -20 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 {name=lM17d lab=ld1}
C {lab_pin.sym} -20 900 0 0 {name=lM17g lab=lat}
C {lab_pin.sym} 20 930 0 0 {name=lM17s lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=lM17b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M18 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=2u, pmos 2x nmos} 180 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 930 0 0 {name=lM18d lab=ld1}
C {lab_pin.sym} 180 900 0 0 {name=lM18g lab=lat}
C {lab_pin.sym} 220 870 0 0 {name=lM18s lab=vdda}
C {lab_pin.sym} 220 900 0 0 {name=lM18b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C2 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
T {4.6u square, 32 fF: p2
rises 7.9 ns after clk
falls at fast} 380 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 870 0 0 {name=lC2p lab=ld1}
C {lab_pin.sym} 400 930 0 0 {name=lC2m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min inverter restores
the slow edge} 580 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 870 0 0 {name=lM19d lab=ld2}
C {lab_pin.sym} 580 900 0 0 {name=lM19g lab=ld1}
C {lab_pin.sym} 620 930 0 0 {name=lM19s lab=vss}
C {lab_pin.sym} 620 900 0 0 {name=lM19b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 780 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 930 0 0 {name=lM20d lab=ld2}
C {lab_pin.sym} 780 900 0 0 {name=lM20g lab=ld1}
C {lab_pin.sym} 820 870 0 0 {name=lM20s lab=vdda}
C {lab_pin.sym} 820 900 0 0 {name=lM20b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M21 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=2u: weak, one of two
32 fF delay stages} 980 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 870 0 0 {name=lM21d lab=ld3}
C {lab_pin.sym} 980 900 0 0 {name=lM21g lab=ld2}
C {lab_pin.sym} 1020 930 0 0 {name=lM21s lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=lM21b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M22 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=2u, pmos 2x nmos} 1180 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 930 0 0 {name=lM22d lab=ld3}
C {lab_pin.sym} 1180 900 0 0 {name=lM22g lab=ld2}
C {lab_pin.sym} 1220 870 0 0 {name=lM22s lab=vdda}
C {lab_pin.sym} 1220 900 0 0 {name=lM22b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=C3 model=cap_cmim w=4.6e-6 l=4.6e-6 m=1 spiceprefix=X}
T {4.6u square, 32 fF: p2
rises 7.9 ns after clk
falls at fast} 1380 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 870 0 0 {name=lC3p lab=ld3}
C {lab_pin.sym} 1400 930 0 0 {name=lC3m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min inverter restores
the slow edge} 1580 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 870 0 0 {name=lM23d lab=latd}
C {lab_pin.sym} 1580 900 0 0 {name=lM23g lab=ld3}
C {lab_pin.sym} 1620 930 0 0 {name=lM23s lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=lM23b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 1780 950 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 930 0 0 {name=lM24d lab=latd}
C {lab_pin.sym} 1780 900 0 0 {name=lM24g lab=ld3}
C {lab_pin.sym} 1820 870 0 0 {name=lM24s lab=vdda}
C {lab_pin.sym} 1820 900 0 0 {name=lM24b lab=vdda}

T {phase 2 gate and drivers} -20 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min, in series with M87:
p2 falls 45 to 84 ns
after lat, its speed is
not timed} -20 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 {name=lM25d lab=p2x}
C {lab_pin.sym} -20 1200 0 0 {name=lM25g lab=latd}
C {lab_pin.sym} 20 1230 0 0 {name=lM25s lab=p2n1}
C {lab_pin.sym} 20 1200 0 0 {name=lM25b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: p1 pulls p2x low} 180 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1170 0 0 {name=lM26d lab=p2x}
C {lab_pin.sym} 180 1200 0 0 {name=lM26g lab=p1}
C {lab_pin.sym} 220 1230 0 0 {name=lM26s lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=lM26b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M27 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u parallel with M88,
2x a 0.6u pmos} 380 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1230 0 0 {name=lM27d lab=p2m}
C {lab_pin.sym} 380 1200 0 0 {name=lM27g lab=latd}
C {lab_pin.sym} 420 1170 0 0 {name=lM27s lab=vdda}
C {lab_pin.sym} 420 1200 0 0 {name=lM27b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u: in series with the
M27 and M88 pair} 580 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1230 0 0 {name=lM28d lab=p2x}
C {lab_pin.sym} 580 1200 0 0 {name=lM28g lab=p1}
C {lab_pin.sym} 620 1170 0 0 {name=lM28s lab=p2m}
C {lab_pin.sym} 620 1200 0 0 {name=lM28b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: predriver of p2} 780 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1170 0 0 {name=lM29d lab=p2n}
C {lab_pin.sym} 780 1200 0 0 {name=lM29g lab=p2x}
C {lab_pin.sym} 820 1230 0 0 {name=lM29s lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=lM29b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 980 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1230 0 0 {name=lM30d lab=p2n}
C {lab_pin.sym} 980 1200 0 0 {name=lM30g lab=p2x}
C {lab_pin.sym} 1020 1170 0 0 {name=lM30s lab=vdda}
C {lab_pin.sym} 1020 1200 0 0 {name=lM30b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u: p2 drives the mdac
phase logic and ota
refresh switches} 1180 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 {name=lM31d lab=p2}
C {lab_pin.sym} 1180 1200 0 0 {name=lM31g lab=p2n}
C {lab_pin.sym} 1220 1230 0 0 {name=lM31s lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=lM31b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=M32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u, pmos 2x nmos for
equal edges} 1380 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1230 0 0 {name=lM32d lab=p2}
C {lab_pin.sym} 1380 1200 0 0 {name=lM32g lab=p2n}
C {lab_pin.sym} 1420 1170 0 0 {name=lM32s lab=vdda}
C {lab_pin.sym} 1420 1200 0 0 {name=lM32b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: always-on pass gate
matches the inverter
delay} 1580 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1170 0 0 {name=lM33d lab=p2x}
C {lab_pin.sym} 1580 1200 0 0 {name=lM33g lab=vdda}
C {lab_pin.sym} 1620 1230 0 0 {name=lM33s lab=p2y}
C {lab_pin.sym} 1620 1200 0 0 {name=lM33b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min: other half of the
always-on pass gate} 1780 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1230 0 0 {name=lM34d lab=p2y}
C {lab_pin.sym} 1780 1200 0 0 {name=lM34g lab=vss}
C {lab_pin.sym} 1820 1170 0 0 {name=lM34s lab=p2x}
C {lab_pin.sym} 1820 1200 0 0 {name=lM34b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u: same driver as p2,
so the pair switches
together} 1980 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1170 0 0 {name=lM35d lab=p2b}
C {lab_pin.sym} 1980 1200 0 0 {name=lM35g lab=p2y}
C {lab_pin.sym} 2020 1230 0 0 {name=lM35s lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=lM35b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=M36 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u, pmos 2x nmos for
equal edges} 2180 1250 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1230 0 0 {name=lM36d lab=p2b}
C {lab_pin.sym} 2180 1200 0 0 {name=lM36g lab=p2y}
C {lab_pin.sym} 2220 1170 0 0 {name=lM36s lab=vdda}
C {lab_pin.sym} 2220 1200 0 0 {name=lM36b lab=vdda}

T {early phase 2 gate and drivers} -20 1420 0 0 0.3 0.3 {}
T {ck makes p2e fall first at clk rise} -20 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the p2e nor} -20 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 {name=lM37d lab=p2ex}
C {lab_pin.sym} -20 1500 0 0 {name=lM37g lab=ck}
C {lab_pin.sym} 20 1530 0 0 {name=lM37s lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=lM37b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the p2e nor} 180 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1470 0 0 {name=lM38d lab=p2ex}
C {lab_pin.sym} 180 1500 0 0 {name=lM38g lab=p1}
C {lab_pin.sym} 220 1530 0 0 {name=lM38s lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=lM38b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the p2e nor} 380 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1470 0 0 {name=lM39d lab=p2ex}
C {lab_pin.sym} 380 1500 0 0 {name=lM39g lab=latd}
C {lab_pin.sym} 420 1530 0 0 {name=lM39s lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=lM39b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M40 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.8u: three in series,
3x a 0.6u pmos} 580 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1530 0 0 {name=lM40d lab=p2em1}
C {lab_pin.sym} 580 1500 0 0 {name=lM40g lab=ck}
C {lab_pin.sym} 620 1470 0 0 {name=lM40s lab=vdda}
C {lab_pin.sym} 620 1500 0 0 {name=lM40b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M41 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.8u: three in series,
3x a 0.6u pmos} 780 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1530 0 0 {name=lM41d lab=p2em2}
C {lab_pin.sym} 780 1500 0 0 {name=lM41g lab=p1}
C {lab_pin.sym} 820 1470 0 0 {name=lM41s lab=p2em1}
C {lab_pin.sym} 820 1500 0 0 {name=lM41b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=M42 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.8u: three in series,
3x a 0.6u pmos} 980 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 1530 0 0 {name=lM42d lab=p2ex}
C {lab_pin.sym} 980 1500 0 0 {name=lM42g lab=latd}
C {lab_pin.sym} 1020 1470 0 0 {name=lM42s lab=p2em2}
C {lab_pin.sym} 1020 1500 0 0 {name=lM42b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: predriver of p2e} 1180 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1470 0 0 {name=lM43d lab=p2en}
C {lab_pin.sym} 1180 1500 0 0 {name=lM43g lab=p2ex}
C {lab_pin.sym} 1220 1530 0 0 {name=lM43s lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=lM43b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1500 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 1380 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 1530 0 0 {name=lM44d lab=p2en}
C {lab_pin.sym} 1380 1500 0 0 {name=lM44g lab=p2ex}
C {lab_pin.sym} 1420 1470 0 0 {name=lM44s lab=vdda}
C {lab_pin.sym} 1420 1500 0 0 {name=lM44b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u: p2e drives the top
plate gates of both
banks} 1580 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 1470 0 0 {name=lM45d lab=p2e}
C {lab_pin.sym} 1580 1500 0 0 {name=lM45g lab=p2en}
C {lab_pin.sym} 1620 1530 0 0 {name=lM45s lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=lM45b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u, pmos 2x nmos for
equal edges} 1780 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1530 0 0 {name=lM46d lab=p2e}
C {lab_pin.sym} 1780 1500 0 0 {name=lM46g lab=p2en}
C {lab_pin.sym} 1820 1470 0 0 {name=lM46s lab=vdda}
C {lab_pin.sym} 1820 1500 0 0 {name=lM46b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: always-on pass gate
matches the inverter
delay} 1980 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 1470 0 0 {name=lM47d lab=p2ex}
C {lab_pin.sym} 1980 1500 0 0 {name=lM47g lab=vdda}
C {lab_pin.sym} 2020 1530 0 0 {name=lM47s lab=p2ey}
C {lab_pin.sym} 2020 1500 0 0 {name=lM47b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1500 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min: other half of the
always-on pass gate} 2180 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 1530 0 0 {name=lM48d lab=p2ey}
C {lab_pin.sym} 2180 1500 0 0 {name=lM48g lab=vss}
C {lab_pin.sym} 2220 1470 0 0 {name=lM48s lab=p2ex}
C {lab_pin.sym} 2220 1500 0 0 {name=lM48b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u: same driver as
p2e, so the pair
switches together} 2380 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 1470 0 0 {name=lM49d lab=p2eb}
C {lab_pin.sym} 2380 1500 0 0 {name=lM49g lab=p2ey}
C {lab_pin.sym} 2420 1530 0 0 {name=lM49s lab=vss}
C {lab_pin.sym} 2420 1500 0 0 {name=lM49b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u, pmos 2x nmos for
equal edges} 2580 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 1530 0 0 {name=lM50d lab=p2eb}
C {lab_pin.sym} 2580 1500 0 0 {name=lM50g lab=p2ey}
C {lab_pin.sym} 2620 1470 0 0 {name=lM50s lab=vdda}
C {lab_pin.sym} 2620 1500 0 0 {name=lM50b lab=vdda}

T {p2 to p1 delay} -20 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M51 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=2u: weak, sets the p2
to p1 gap with C4} -20 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 0 {name=lM51d lab=pd1}
C {lab_pin.sym} -20 1800 0 0 {name=lM51g lab=p2}
C {lab_pin.sym} 20 1830 0 0 {name=lM51s lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=lM51b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=M52 l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=2u, pmos 2x nmos} 180 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1830 0 0 {name=lM52d lab=pd1}
C {lab_pin.sym} 180 1800 0 0 {name=lM52g lab=p2}
C {lab_pin.sym} 220 1770 0 0 {name=lM52s lab=vdda}
C {lab_pin.sym} 220 1800 0 0 {name=lM52b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 400 1800 0 0 {name=C4 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {3.6u square, 20 fF: p1
rises 2.25 ns after p2
falls at fast} 380 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 1770 0 0 {name=lC4p lab=pd1}
C {lab_pin.sym} 400 1830 0 0 {name=lC4m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min inverter restores
the slow edge} 580 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1770 0 0 {name=lM53d lab=p2d}
C {lab_pin.sym} 580 1800 0 0 {name=lM53g lab=pd1}
C {lab_pin.sym} 620 1830 0 0 {name=lM53s lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=lM53b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 780 1850 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1830 0 0 {name=lM54d lab=p2d}
C {lab_pin.sym} 780 1800 0 0 {name=lM54g lab=pd1}
C {lab_pin.sym} 820 1770 0 0 {name=lM54s lab=vdda}
C {lab_pin.sym} 820 1800 0 0 {name=lM54b lab=vdda}

T {early phase 1 gate and drivers} -20 2020 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the p1e nor} -20 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2070 0 0 {name=lM55d lab=p1ex}
C {lab_pin.sym} -20 2100 0 0 {name=lM55g lab=ckb}
C {lab_pin.sym} 20 2130 0 0 {name=lM55s lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=lM55b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M56 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: parallel pull-downs
of the p1e nor} 180 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 2070 0 0 {name=lM56d lab=p1ex}
C {lab_pin.sym} 180 2100 0 0 {name=lM56g lab=p2d}
C {lab_pin.sym} 220 2130 0 0 {name=lM56s lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=lM56b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u: two in series, 2x
a 0.6u pmos} 380 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2130 0 0 {name=lM57d lab=p1em}
C {lab_pin.sym} 380 2100 0 0 {name=lM57g lab=ckb}
C {lab_pin.sym} 420 2070 0 0 {name=lM57s lab=vdda}
C {lab_pin.sym} 420 2100 0 0 {name=lM57b lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=M58 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u: two in series, 2x
a 0.6u pmos} 580 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2130 0 0 {name=lM58d lab=p1ex}
C {lab_pin.sym} 580 2100 0 0 {name=lM58g lab=p2d}
C {lab_pin.sym} 620 2070 0 0 {name=lM58s lab=p1em}
C {lab_pin.sym} 620 2100 0 0 {name=lM58b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: predriver of p1e} 780 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2070 0 0 {name=lM59d lab=p1en}
C {lab_pin.sym} 780 2100 0 0 {name=lM59g lab=p1ex}
C {lab_pin.sym} 820 2130 0 0 {name=lM59s lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=lM59b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2100 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 980 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2130 0 0 {name=lM60d lab=p1en}
C {lab_pin.sym} 980 2100 0 0 {name=lM60g lab=p1ex}
C {lab_pin.sym} 1020 2070 0 0 {name=lM60s lab=vdda}
C {lab_pin.sym} 1020 2100 0 0 {name=lM60b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u: p1e drives the top
plate gate of bank A} 1180 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2070 0 0 {name=lM61d lab=p1e}
C {lab_pin.sym} 1180 2100 0 0 {name=lM61g lab=p1en}
C {lab_pin.sym} 1220 2130 0 0 {name=lM61s lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=lM61b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2100 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u, pmos 2x nmos for
equal edges} 1380 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2130 0 0 {name=lM62d lab=p1e}
C {lab_pin.sym} 1380 2100 0 0 {name=lM62g lab=p1en}
C {lab_pin.sym} 1420 2070 0 0 {name=lM62s lab=vdda}
C {lab_pin.sym} 1420 2100 0 0 {name=lM62b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: always-on pass gate
matches the inverter
delay} 1580 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2070 0 0 {name=lM63d lab=p1ex}
C {lab_pin.sym} 1580 2100 0 0 {name=lM63g lab=vdda}
C {lab_pin.sym} 1620 2130 0 0 {name=lM63s lab=p1ey}
C {lab_pin.sym} 1620 2100 0 0 {name=lM63b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min: other half of the
always-on pass gate} 1780 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2130 0 0 {name=lM64d lab=p1ey}
C {lab_pin.sym} 1780 2100 0 0 {name=lM64g lab=vss}
C {lab_pin.sym} 1820 2070 0 0 {name=lM64s lab=p1ex}
C {lab_pin.sym} 1820 2100 0 0 {name=lM64b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u: same driver as
p1e, so the pair
switches together} 1980 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2070 0 0 {name=lM65d lab=p1eb}
C {lab_pin.sym} 1980 2100 0 0 {name=lM65g lab=p1ey}
C {lab_pin.sym} 2020 2130 0 0 {name=lM65s lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=lM65b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2100 0 0 {name=M66 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u, pmos 2x nmos for
equal edges} 2180 2150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 2130 0 0 {name=lM66d lab=p1eb}
C {lab_pin.sym} 2180 2100 0 0 {name=lM66g lab=p1ey}
C {lab_pin.sym} 2220 2070 0 0 {name=lM66s lab=vdda}
C {lab_pin.sym} 2220 2100 0 0 {name=lM66b lab=vdda}

T {phase 1 delay and drivers} -20 2320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M67 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=1u: weak, p1 follows
p1e with C5} -20 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2370 0 0 {name=lM67d lab=q1}
C {lab_pin.sym} -20 2400 0 0 {name=lM67g lab=p1ex}
C {lab_pin.sym} 20 2430 0 0 {name=lM67s lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=lM67b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2400 0 0 {name=M68 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=1u, pmos 2x nmos} 180 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 2430 0 0 {name=lM68d lab=q1}
C {lab_pin.sym} 180 2400 0 0 {name=lM68g lab=p1ex}
C {lab_pin.sym} 220 2370 0 0 {name=lM68s lab=vdda}
C {lab_pin.sym} 220 2400 0 0 {name=lM68b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=C5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
T {3.6u square, 20 fF: p1
falls 1.05 ns after p1e
at fast} 380 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2370 0 0 {name=lC5p lab=q1}
C {lab_pin.sym} 400 2430 0 0 {name=lC5m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min inverter restores
the slow edge} 580 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2370 0 0 {name=lM69d lab=q2}
C {lab_pin.sym} 580 2400 0 0 {name=lM69g lab=q1}
C {lab_pin.sym} 620 2430 0 0 {name=lM69s lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=lM69b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=M70 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 780 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2430 0 0 {name=lM70d lab=q2}
C {lab_pin.sym} 780 2400 0 0 {name=lM70g lab=q1}
C {lab_pin.sym} 820 2370 0 0 {name=lM70s lab=vdda}
C {lab_pin.sym} 820 2400 0 0 {name=lM70b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=M71 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: predriver of p1} 980 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2370 0 0 {name=lM71d lab=q3}
C {lab_pin.sym} 980 2400 0 0 {name=lM71g lab=q2}
C {lab_pin.sym} 1020 2430 0 0 {name=lM71s lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=lM71b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos 2x nmos for equal
edges} 1180 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2430 0 0 {name=lM72d lab=q3}
C {lab_pin.sym} 1180 2400 0 0 {name=lM72g lab=q2}
C {lab_pin.sym} 1220 2370 0 0 {name=lM72s lab=vdda}
C {lab_pin.sym} 1220 2400 0 0 {name=lM72b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u: p1 drives the ota
output reset, the cmfb
share, the comparator
reset and the mdac} 1380 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 2370 0 0 {name=lM73d lab=p1}
C {lab_pin.sym} 1380 2400 0 0 {name=lM73g lab=q3}
C {lab_pin.sym} 1420 2430 0 0 {name=lM73s lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=lM73b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=M74 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u, pmos 2x nmos for
equal edges} 1580 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2430 0 0 {name=lM74d lab=p1}
C {lab_pin.sym} 1580 2400 0 0 {name=lM74g lab=q3}
C {lab_pin.sym} 1620 2370 0 0 {name=lM74s lab=vdda}
C {lab_pin.sym} 1620 2400 0 0 {name=lM74b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min: always-on pass gate
matches the inverter
delay} 1780 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2370 0 0 {name=lM75d lab=q2}
C {lab_pin.sym} 1780 2400 0 0 {name=lM75g lab=vdda}
C {lab_pin.sym} 1820 2430 0 0 {name=lM75s lab=q4}
C {lab_pin.sym} 1820 2400 0 0 {name=lM75b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min: other half of the
always-on pass gate} 1980 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2430 0 0 {name=lM76d lab=q4}
C {lab_pin.sym} 1980 2400 0 0 {name=lM76g lab=vss}
C {lab_pin.sym} 2020 2370 0 0 {name=lM76s lab=q2}
C {lab_pin.sym} 2020 2400 0 0 {name=lM76b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2400 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u: same driver as p1,
so the pair switches
together} 2180 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 2370 0 0 {name=lM77d lab=p1b}
C {lab_pin.sym} 2180 2400 0 0 {name=lM77g lab=q4}
C {lab_pin.sym} 2220 2430 0 0 {name=lM77s lab=vss}
C {lab_pin.sym} 2220 2400 0 0 {name=lM77b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=M78 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u, pmos 2x nmos for
equal edges} 2380 2450 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 2430 0 0 {name=lM78d lab=p1b}
C {lab_pin.sym} 2380 2400 0 0 {name=lM78g lab=q4}
C {lab_pin.sym} 2420 2370 0 0 {name=lM78s lab=vdda}
C {lab_pin.sym} 2420 2400 0 0 {name=lM78b lab=vdda}

T {slow lat delay, holds p2 until the ota has recovered from the comparator kickback} -20 2620 0 0 0.3 0.3 {}
T {The holding bank keeps its charge only if its top plate opens on a settled loop. The slow path sets when p2 falls, the fast path when p2 rises.} -20 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M79 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.15u/8u: weakest
practical device, with
97 fF about 35 ns a
stage at fast} -20 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2670 0 0 {name=lM79d lab=ls1}
C {lab_pin.sym} -20 2700 0 0 {name=lM79g lab=lat}
C {lab_pin.sym} 20 2730 0 0 {name=lM79s lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=lM79b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2700 0 0 {name=M80 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u/8u, pmos 2x nmos} 180 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 2730 0 0 {name=lM80d lab=ls1}
C {lab_pin.sym} 180 2700 0 0 {name=lM80g lab=lat}
C {lab_pin.sym} 220 2670 0 0 {name=lM80s lab=vdda}
C {lab_pin.sym} 220 2700 0 0 {name=lM80b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=C6 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {8u square, 97 fF: p2
falls 71 ns after lat at
fast} 380 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2670 0 0 {name=lC6p lab=ls1}
C {lab_pin.sym} 400 2730 0 0 {name=lC6m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2700 0 0 {name=M81 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=1u limits the crossbar
current on slow edges} 580 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2670 0 0 {name=lM81d lab=ls2}
C {lab_pin.sym} 580 2700 0 0 {name=lM81g lab=ls1}
C {lab_pin.sym} 620 2730 0 0 {name=lM81s lab=vss}
C {lab_pin.sym} 620 2700 0 0 {name=lM81b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=M82 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=1u, pmos 2x nmos} 780 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2730 0 0 {name=lM82d lab=ls2}
C {lab_pin.sym} 780 2700 0 0 {name=lM82g lab=ls1}
C {lab_pin.sym} 820 2670 0 0 {name=lM82s lab=vdda}
C {lab_pin.sym} 820 2700 0 0 {name=lM82b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2700 0 0 {name=M83 l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.15u/8u: weakest
practical device, with
97 fF about 35 ns a
stage at fast} 980 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 2670 0 0 {name=lM83d lab=ls3}
C {lab_pin.sym} 980 2700 0 0 {name=lM83g lab=ls2}
C {lab_pin.sym} 1020 2730 0 0 {name=lM83s lab=vss}
C {lab_pin.sym} 1020 2700 0 0 {name=lM83b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=M84 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.3u/8u, pmos 2x nmos} 1180 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2730 0 0 {name=lM84d lab=ls3}
C {lab_pin.sym} 1180 2700 0 0 {name=lM84g lab=ls2}
C {lab_pin.sym} 1220 2670 0 0 {name=lM84s lab=vdda}
C {lab_pin.sym} 1220 2700 0 0 {name=lM84b lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 1400 2700 0 0 {name=C7 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
T {8u square, 97 fF: p2
falls 71 ns after lat at
fast} 1380 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 2670 0 0 {name=lC7p lab=ls3}
C {lab_pin.sym} 1400 2730 0 0 {name=lC7m lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=M85 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {l=1u limits the crossbar
current on slow edges} 1580 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 2670 0 0 {name=lM85d lab=lats}
C {lab_pin.sym} 1580 2700 0 0 {name=lM85g lab=ls3}
C {lab_pin.sym} 1620 2730 0 0 {name=lM85s lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=lM85b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2700 0 0 {name=M86 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {l=1u, pmos 2x nmos} 1780 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2730 0 0 {name=lM86d lab=lats}
C {lab_pin.sym} 1780 2700 0 0 {name=lM86g lab=ls3}
C {lab_pin.sym} 1820 2670 0 0 {name=lM86s lab=vdda}
C {lab_pin.sym} 1820 2700 0 0 {name=lM86b lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=M87 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slow-path input of the
p2 gate: min, in series
with M25, p2 fall is not
timed} 1980 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 2670 0 0 {name=lM87d lab=p2n1}
C {lab_pin.sym} 1980 2700 0 0 {name=lM87g lab=lats}
C {lab_pin.sym} 2020 2730 0 0 {name=lM87s lab=vss}
C {lab_pin.sym} 2020 2700 0 0 {name=lM87b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2700 0 0 {name=M88 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {slow-path input of the
p2 gate: 1.2u parallel
with M27, 2x a 0.6u pmos} 2180 2750 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 2730 0 0 {name=lM88d lab=p2m}
C {lab_pin.sym} 2180 2700 0 0 {name=lM88g lab=lats}
C {lab_pin.sym} 2220 2670 0 0 {name=lM88s lab=vdda}
C {lab_pin.sym} 2220 2700 0 0 {name=lM88b lab=vdda}
