v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ckin}
C {ipin.sym} -300 20 0 0 {name=p2 lab=mode}
C {ipin.sym} -300 40 0 0 {name=p3 lab=mask}
C {opin.sym} -300 60 0 0 {name=p4 lab=ck}
C {opin.sym} -300 80 0 0 {name=p5 lab=ck_hi}
C {opin.sym} -300 100 0 0 {name=p6 lab=clr_hi}
C {opin.sym} -300 120 0 0 {name=p7 lab=ck_enc}
C {opin.sym} -300 140 0 0 {name=p8 lab=mask_hi}
C {opin.sym} -300 160 0 0 {name=p9 lab=mask_next_hi}
C {iopin.sym} -300 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l141 lab=mask}
C {lab_pin.sym} 820 930 0 0 {name=l142 lab=sample_stack_mask_next}
C {lab_pin.sym} 820 870 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1020 0 0 {name=M32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1020 0 0 {name=l145 lab=ck_hi}
C {lab_pin.sym} 820 1050 0 0 {name=l146 lab=sample_mask_next}
C {lab_pin.sym} 820 990 0 0 {name=l147 lab=sample_stack_mask_next}
C {lab_pin.sym} 820 1020 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1140 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1140 0 0 {name=l149 lab=mask}
C {lab_pin.sym} 820 1170 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 820 1110 0 0 {name=l151 lab=sample_mask_next}
C {lab_pin.sym} 820 1140 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l153 lab=ck_hi}
C {lab_pin.sym} 1020 930 0 0 {name=l154 lab=precharge_stack_mask_next}
C {lab_pin.sym} 1020 870 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1020 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1020 0 0 {name=l157 lab=clr_hi}
C {lab_pin.sym} 1020 1050 0 0 {name=l158 lab=precharge_mask_next}
C {lab_pin.sym} 1020 990 0 0 {name=l159 lab=precharge_stack_mask_next}
C {lab_pin.sym} 1020 1020 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1140 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1140 0 0 {name=l161 lab=sample_mask_next}
C {lab_pin.sym} 1020 1170 0 0 {name=l162 lab=precharge_foot_mask_next}
C {lab_pin.sym} 1020 1110 0 0 {name=l163 lab=precharge_mask_next}
C {lab_pin.sym} 1020 1140 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1260 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1260 0 0 {name=l165 lab=ck_hi}
C {lab_pin.sym} 1020 1290 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1020 1230 0 0 {name=l167 lab=precharge_foot_mask_next}
C {lab_pin.sym} 1020 1260 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1380 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1380 0 0 {name=l169 lab=clr_hi}
C {lab_pin.sym} 1020 1410 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 1020 1350 0 0 {name=l171 lab=precharge_mask_next}
C {lab_pin.sym} 1020 1380 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l173 lab=precharge_mask_next}
C {lab_pin.sym} 1220 930 0 0 {name=l174 lab=stored_mask_next}
C {lab_pin.sym} 1220 870 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1020 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1020 0 0 {name=l177 lab=precharge_mask_next}
C {lab_pin.sym} 1220 1050 0 0 {name=l178 lab=stored_foot_mask_next}
C {lab_pin.sym} 1220 990 0 0 {name=l179 lab=stored_mask_next}
C {lab_pin.sym} 1220 1020 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1140 0 0 {name=M41 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1140 0 0 {name=l181 lab=ck_hi}
C {lab_pin.sym} 1220 1170 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1220 1110 0 0 {name=l183 lab=stored_foot_mask_next}
C {lab_pin.sym} 1220 1140 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l185 lab=stored_mask_next}
C {lab_pin.sym} 1420 930 0 0 {name=l186 lab=mask_next_hi}
C {lab_pin.sym} 1420 870 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1420 900 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1020 0 0 {name=l189 lab=stored_mask_next}
C {lab_pin.sym} 1420 1050 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1420 990 0 0 {name=l191 lab=mask_next_hi}
C {lab_pin.sym} 1420 1020 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l193 lab=mask_next_hi}
C {lab_pin.sym} 1620 930 0 0 {name=l194 lab=sample_stack_mask}
C {lab_pin.sym} 1620 870 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1020 0 0 {name=M45 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1020 0 0 {name=l197 lab=ck_hi}
C {lab_pin.sym} 1620 1050 0 0 {name=l198 lab=sample_mask}
C {lab_pin.sym} 1620 990 0 0 {name=l199 lab=sample_stack_mask}
C {lab_pin.sym} 1620 1020 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1140 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1140 0 0 {name=l201 lab=mask_next_hi}
C {lab_pin.sym} 1620 1170 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1620 1110 0 0 {name=l203 lab=sample_mask}
C {lab_pin.sym} 1620 1140 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M47 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l205 lab=ck_hi}
C {lab_pin.sym} 1820 930 0 0 {name=l206 lab=precharge_stack_mask}
C {lab_pin.sym} 1820 870 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1820 900 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1020 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1020 0 0 {name=l209 lab=clr_hi}
C {lab_pin.sym} 1820 1050 0 0 {name=l210 lab=precharge_mask}
C {lab_pin.sym} 1820 990 0 0 {name=l211 lab=precharge_stack_mask}
C {lab_pin.sym} 1820 1020 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1140 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1140 0 0 {name=l213 lab=sample_mask}
C {lab_pin.sym} 1820 1170 0 0 {name=l214 lab=precharge_foot_mask}
C {lab_pin.sym} 1820 1110 0 0 {name=l215 lab=precharge_mask}
C {lab_pin.sym} 1820 1140 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1260 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1260 0 0 {name=l217 lab=ck_hi}
C {lab_pin.sym} 1820 1290 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1820 1230 0 0 {name=l219 lab=precharge_foot_mask}
C {lab_pin.sym} 1820 1260 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1380 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1380 0 0 {name=l221 lab=clr_hi}
C {lab_pin.sym} 1820 1410 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1820 1350 0 0 {name=l223 lab=precharge_mask}
C {lab_pin.sym} 1820 1380 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l225 lab=precharge_mask}
C {lab_pin.sym} 2020 930 0 0 {name=l226 lab=stored_mask}
C {lab_pin.sym} 2020 870 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1020 0 0 {name=M53 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1020 0 0 {name=l229 lab=precharge_mask}
C {lab_pin.sym} 2020 1050 0 0 {name=l230 lab=stored_foot_mask}
C {lab_pin.sym} 2020 990 0 0 {name=l231 lab=stored_mask}
C {lab_pin.sym} 2020 1020 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1140 0 0 {name=M54 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1140 0 0 {name=l233 lab=ck_hi}
C {lab_pin.sym} 2020 1170 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 2020 1110 0 0 {name=l235 lab=stored_foot_mask}
C {lab_pin.sym} 2020 1140 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 900 0 0 {name=l237 lab=stored_mask}
C {lab_pin.sym} 2220 930 0 0 {name=l238 lab=mask_hi}
C {lab_pin.sym} 2220 870 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2220 900 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1020 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1020 0 0 {name=l241 lab=stored_mask}
C {lab_pin.sym} 2220 1050 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 2220 990 0 0 {name=l243 lab=mask_hi}
C {lab_pin.sym} 2220 1020 0 0 {name=l244 lab=vss}
C {capa.sym} 2400 1020 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 2400 990 0 0 {name=l245 lab=mask_next_hi}
C {lab_pin.sym} 2400 1050 0 0 {name=l246 lab=vss}
C {capa.sym} 2400 1260 0 0 {name=C4 m=1 value=20f}
C {lab_pin.sym} 2400 1230 0 0 {name=l247 lab=mask_hi}
C {lab_pin.sym} 2400 1290 0 0 {name=l248 lab=vss}
T {MASK FLOPS} 840 800 0 0 0.2 0.2 {}
T {mask_next_hi is the encoder's mask one ck_hi edge later, mask_hi one edge more,} 840 1400 0 0 0.2 0.2 {}
T {so mask_hi lines up with the main lanes' g and mask_next_hi with their F0} 840 1436 0 0 0.2 0.2 {}
T {clr_hi clears both low while ck_hi is stopped} 840 1472 0 0 0.2 0.2 {}
T {M37 and M50 at 1.0 um as in the lanes' flops, so mask holds as d does} 840 1508 0 0 0.2 0.2 {}
T {wire estimate, five tap pairs} 2440 1000 0 0 0.2 0.2 {}
T {wire estimate, five tap pairs} 2440 1240 0 0 0.2 0.2 {}
