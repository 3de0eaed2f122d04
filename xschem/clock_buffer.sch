v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ckin}
C {ipin.sym} -300 20 0 0 {name=p2 lab=mode}
C {opin.sym} -300 40 0 0 {name=p3 lab=ck}
C {opin.sym} -300 60 0 0 {name=p4 lab=ck_hi}
C {opin.sym} -300 80 0 0 {name=p5 lab=clr_hi}
C {opin.sym} -300 100 0 0 {name=p6 lab=ck_enc}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ckin}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ckin_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ckin}
C {lab_pin.sym} 20 90 0 0 {name=l6 lab=ckin_b}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=ckin_b}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=clock}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=ckin_b}
C {lab_pin.sym} 220 90 0 0 {name=l14 lab=clock}
C {lab_pin.sym} 220 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=clock}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=clock_b}
C {lab_pin.sym} 420 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l21 lab=clock}
C {lab_pin.sym} 420 90 0 0 {name=l22 lab=clock_b}
C {lab_pin.sym} 420 150 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 120 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=clock_b}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=ck}
C {lab_pin.sym} 620 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l29 lab=clock_b}
C {lab_pin.sym} 620 90 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 360 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 360 0 0 {name=l33 lab=clock}
C {lab_pin.sym} 420 390 0 0 {name=l34 lab=clock_hi_b}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 360 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 480 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 480 0 0 {name=l37 lab=enable_hi}
C {lab_pin.sym} 420 510 0 0 {name=l38 lab=clock_hi_b}
C {lab_pin.sym} 420 450 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 480 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M11 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l41 lab=clock}
C {lab_pin.sym} 420 570 0 0 {name=l42 lab=clock_hi_b}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=gate_stack}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 720 0 0 {name=M12 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 720 0 0 {name=l45 lab=enable_hi}
C {lab_pin.sym} 420 690 0 0 {name=l46 lab=gate_stack}
C {lab_pin.sym} 420 750 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 720 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=M13 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=l49 lab=clock_hi_b}
C {lab_pin.sym} 620 390 0 0 {name=l50 lab=ck_hi}
C {lab_pin.sym} 620 330 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 360 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=M14 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l53 lab=clock_hi_b}
C {lab_pin.sym} 620 450 0 0 {name=l54 lab=ck_hi}
C {lab_pin.sym} 620 510 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 480 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l65 lab=ckin_b}
C {lab_pin.sym} 1020 30 0 0 {name=l66 lab=ck_enc}
C {lab_pin.sym} 1020 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l69 lab=ckin_b}
C {lab_pin.sym} 1020 90 0 0 {name=l70 lab=ck_enc}
C {lab_pin.sym} 1020 150 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 120 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 360 0 0 {name=l73 lab=enable_hi}
C {lab_pin.sym} 820 390 0 0 {name=l74 lab=clr_hi}
C {lab_pin.sym} 820 330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 820 360 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 480 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l77 lab=enable_hi}
C {lab_pin.sym} 820 450 0 0 {name=l78 lab=clr_hi}
C {lab_pin.sym} 820 510 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 480 0 0 {name=l80 lab=vss}
C {capa.sym} 1200 120 0 0 {name=C1 m=1 value=50f}
C {lab_pin.sym} 1200 90 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 1200 150 0 0 {name=l82 lab=vss}
C {capa.sym} 1200 480 0 0 {name=C2 m=1 value=50f}
C {lab_pin.sym} 1200 450 0 0 {name=l83 lab=ck_hi}
C {lab_pin.sym} 1200 510 0 0 {name=l84 lab=vss}
T {LANE CLOCKS} 40 -170 0 0 0.2 0.2 {}
T {M7 and M8 drive 12 lanes of about 5 fF each plus the wire} 640 190 0 0 0.2 0.2 {}
T {ck and ck_hi see the same number of stages} 440 238 0 0 0.2 0.2 {}
T {GATED CLOCK} 440 274 0 0 0.2 0.2 {}
T {ck_hi stays low while enable_hi is low, the state in which the lanes clear} 440 790 0 0 0.2 0.2 {}
T {ENCODER CLOCK} 840 -170 0 0 0.2 0.2 {}
T {ck_enc is taken from the first stage, so it leads ck by about two stages} 840 190 0 0 0.2 0.2 {}
T {a wider M17 and M18 load ckin_b and slow ck more than ck_enc, for more lead and clock current} 840 226 0 0 0.2 0.2 {}
T {MODE} 840 274 0 0 0.2 0.2 {}
T {wire estimate, 12 lanes over the array} 1240 -2 0 0 0.2 0.2 {}
T {wire estimate} 1240 358 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l101 lab=mode}
C {lab_pin.sym} 20 930 0 0 {name=l102 lab=latch_p}
C {lab_pin.sym} 20 870 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1020 0 0 {name=l105 lab=clock}
C {lab_pin.sym} 20 1050 0 0 {name=l106 lab=enable_hi_b}
C {lab_pin.sym} 20 990 0 0 {name=l107 lab=latch_p}
C {lab_pin.sym} 20 1020 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1140 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l109 lab=ckin_b}
C {lab_pin.sym} 20 1110 0 0 {name=l110 lab=enable_hi_b}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=latch_n}
C {lab_pin.sym} 20 1140 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l113 lab=mode}
C {lab_pin.sym} 20 1230 0 0 {name=l114 lab=latch_n}
C {lab_pin.sym} 20 1290 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1260 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l117 lab=enable_hi_b}
C {lab_pin.sym} 220 930 0 0 {name=l118 lab=enable_hi}
C {lab_pin.sym} 220 870 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1020 0 0 {name=l121 lab=enable_hi_b}
C {lab_pin.sym} 220 990 0 0 {name=l122 lab=enable_hi}
C {lab_pin.sym} 220 1050 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1020 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l125 lab=enable_hi}
C {lab_pin.sym} 420 930 0 0 {name=l126 lab=keep_p}
C {lab_pin.sym} 420 870 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1020 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1020 0 0 {name=l129 lab=ckin_b}
C {lab_pin.sym} 420 1050 0 0 {name=l130 lab=enable_hi_b}
C {lab_pin.sym} 420 990 0 0 {name=l131 lab=keep_p}
C {lab_pin.sym} 420 1020 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1140 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1140 0 0 {name=l133 lab=clock}
C {lab_pin.sym} 420 1110 0 0 {name=l134 lab=enable_hi_b}
C {lab_pin.sym} 420 1170 0 0 {name=l135 lab=keep_n}
C {lab_pin.sym} 420 1140 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1260 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1260 0 0 {name=l137 lab=enable_hi}
C {lab_pin.sym} 420 1230 0 0 {name=l138 lab=keep_n}
C {lab_pin.sym} 420 1290 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 420 1260 0 0 {name=l140 lab=vss}
T {CLOCK GATE LATCH} 0 800 0 0 0.2 0.2 {}
T {transparent while clock is low, so mode_q, which changes after ck rises, reaches the NAND only for the next edge} 0 1330 0 0 0.2 0.2 {}
T {M27 to M30 hold enable_hi while clock is high} 400 1330 0 0 0.2 0.2 {}
