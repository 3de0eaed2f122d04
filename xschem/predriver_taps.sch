v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 20 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 40 0 0 {name=p3 lab=clr}
C {ipin.sym} -300 60 0 0 {name=p4 lab=mask}
C {ipin.sym} -300 80 0 0 {name=p5 lab=mask_next}
C {opin.sym} -300 100 0 0 {name=p6 lab=g1}
C {opin.sym} -300 120 0 0 {name=p7 lab=g2}
C {opin.sym} -300 140 0 0 {name=p8 lab=gd}
C {opin.sym} -300 160 0 0 {name=p9 lab=q}
C {iopin.sym} -300 180 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vreg}
C {iopin.sym} -300 220 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=d_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=d}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=d_b}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=d_b}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=sample_stack_tap1}
C {lab_pin.sym} 220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 220 150 0 0 {name=l14 lab=sample_tap1}
C {lab_pin.sym} 220 90 0 0 {name=l15 lab=sample_stack_tap1}
C {lab_pin.sym} 220 120 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l17 lab=d_b}
C {lab_pin.sym} 220 270 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 210 0 0 {name=l19 lab=sample_tap1}
C {lab_pin.sym} 220 240 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 420 30 0 0 {name=l22 lab=precharge_tap1}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l25 lab=sample_tap1}
C {lab_pin.sym} 420 150 0 0 {name=l26 lab=precharge_foot_tap1}
C {lab_pin.sym} 420 90 0 0 {name=l27 lab=precharge_tap1}
C {lab_pin.sym} 420 120 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 420 270 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 420 210 0 0 {name=l31 lab=precharge_foot_tap1}
C {lab_pin.sym} 420 240 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=precharge_tap1}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=stored_tap1}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l37 lab=precharge_tap1}
C {lab_pin.sym} 620 150 0 0 {name=l38 lab=stored_foot_tap1}
C {lab_pin.sym} 620 90 0 0 {name=l39 lab=stored_tap1}
C {lab_pin.sym} 620 120 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 240 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 620 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 210 0 0 {name=l43 lab=stored_foot_tap1}
C {lab_pin.sym} 620 240 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=l45 lab=clr}
C {lab_pin.sym} 620 390 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 330 0 0 {name=l47 lab=stored_tap1}
C {lab_pin.sym} 620 360 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l49 lab=tap1_on}
C {lab_pin.sym} 220 730 0 0 {name=l50 lab=sample_stack_tap2}
C {lab_pin.sym} 220 670 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 820 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 220 850 0 0 {name=l54 lab=sample_tap2}
C {lab_pin.sym} 220 790 0 0 {name=l55 lab=sample_stack_tap2}
C {lab_pin.sym} 220 820 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 940 0 0 {name=l57 lab=tap1_on}
C {lab_pin.sym} 220 970 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 220 910 0 0 {name=l59 lab=sample_tap2}
C {lab_pin.sym} 220 940 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 420 730 0 0 {name=l62 lab=precharge_tap2}
C {lab_pin.sym} 420 670 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 820 0 0 {name=l65 lab=sample_tap2}
C {lab_pin.sym} 420 850 0 0 {name=l66 lab=precharge_foot_tap2}
C {lab_pin.sym} 420 790 0 0 {name=l67 lab=precharge_tap2}
C {lab_pin.sym} 420 820 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 940 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 940 0 0 {name=l69 lab=ck}
C {lab_pin.sym} 420 970 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 420 910 0 0 {name=l71 lab=precharge_foot_tap2}
C {lab_pin.sym} 420 940 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l73 lab=precharge_tap2}
C {lab_pin.sym} 620 730 0 0 {name=l74 lab=stored_tap2}
C {lab_pin.sym} 620 670 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 700 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 820 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 820 0 0 {name=l77 lab=precharge_tap2}
C {lab_pin.sym} 620 850 0 0 {name=l78 lab=stored_foot_tap2}
C {lab_pin.sym} 620 790 0 0 {name=l79 lab=stored_tap2}
C {lab_pin.sym} 620 820 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 940 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 620 970 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 620 910 0 0 {name=l83 lab=stored_foot_tap2}
C {lab_pin.sym} 620 940 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1060 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1060 0 0 {name=l85 lab=clr}
C {lab_pin.sym} 620 1090 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 620 1030 0 0 {name=l87 lab=stored_tap2}
C {lab_pin.sym} 620 1060 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l89 lab=tap2_on}
C {lab_pin.sym} 20 730 0 0 {name=l90 lab=q}
C {lab_pin.sym} 20 670 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l93 lab=tap2_on}
C {lab_pin.sym} 20 850 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 20 790 0 0 {name=l95 lab=q}
C {lab_pin.sym} 20 820 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l97 lab=clr}
C {lab_pin.sym} 20 1430 0 0 {name=l98 lab=clr_b}
C {lab_pin.sym} 20 1370 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1400 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l101 lab=clr}
C {lab_pin.sym} 20 1550 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 20 1490 0 0 {name=l103 lab=clr_b}
C {lab_pin.sym} 20 1520 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l105 lab=mask}
C {lab_pin.sym} 220 1430 0 0 {name=l106 lab=disable}
C {lab_pin.sym} 220 1370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 220 1400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1520 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1520 0 0 {name=l109 lab=clr_b}
C {lab_pin.sym} 220 1550 0 0 {name=l110 lab=disable}
C {lab_pin.sym} 220 1490 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 220 1520 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1640 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1640 0 0 {name=l113 lab=mask}
C {lab_pin.sym} 220 1670 0 0 {name=l114 lab=disable_foot}
C {lab_pin.sym} 220 1610 0 0 {name=l115 lab=disable}
C {lab_pin.sym} 220 1640 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1760 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1760 0 0 {name=l117 lab=clr_b}
C {lab_pin.sym} 220 1790 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 220 1730 0 0 {name=l119 lab=disable_foot}
C {lab_pin.sym} 220 1760 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l121 lab=disable}
C {lab_pin.sym} 420 1430 0 0 {name=l122 lab=enable}
C {lab_pin.sym} 420 1370 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 420 1400 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1520 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1520 0 0 {name=l125 lab=disable}
C {lab_pin.sym} 420 1550 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 420 1490 0 0 {name=l127 lab=enable}
C {lab_pin.sym} 420 1520 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M33 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l129 lab=stored_tap1}
C {lab_pin.sym} 820 30 0 0 {name=l130 lab=tap1_on}
C {lab_pin.sym} 820 -30 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l133 lab=stored_tap1}
C {lab_pin.sym} 820 150 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 820 90 0 0 {name=l135 lab=tap1_on}
C {lab_pin.sym} 820 120 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M35 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l137 lab=tap1_on}
C {lab_pin.sym} 1020 30 0 0 {name=l138 lab=gate_drive1}
C {lab_pin.sym} 1020 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=M36 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l141 lab=enable}
C {lab_pin.sym} 1020 150 0 0 {name=l142 lab=gate_drive1}
C {lab_pin.sym} 1020 90 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1020 120 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 240 0 0 {name=M37 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 0 {name=l145 lab=tap1_on}
C {lab_pin.sym} 1020 270 0 0 {name=l146 lab=nand_foot1}
C {lab_pin.sym} 1020 210 0 0 {name=l147 lab=gate_drive1}
C {lab_pin.sym} 1020 240 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=M38 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 360 0 0 {name=l149 lab=enable}
C {lab_pin.sym} 1020 390 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l151 lab=nand_foot1}
C {lab_pin.sym} 1020 360 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M39 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l153 lab=gate_drive1}
C {lab_pin.sym} 1220 30 0 0 {name=l154 lab=g1}
C {lab_pin.sym} 1220 -30 0 0 {name=l155 lab=vreg}
C {lab_pin.sym} 1220 0 0 0 {name=l156 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=M40 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l157 lab=gate_drive1}
C {lab_pin.sym} 1220 150 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 1220 90 0 0 {name=l159 lab=g1}
C {lab_pin.sym} 1220 120 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=M41 l=0.13u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 240 0 0 {name=l161 lab=tap1_on}
C {lab_pin.sym} 1220 270 0 0 {name=l162 lab=vreg}
C {lab_pin.sym} 1220 210 0 0 {name=l163 lab=vreg}
C {lab_pin.sym} 1220 240 0 0 {name=l164 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l165 lab=stored_tap2}
C {lab_pin.sym} 820 730 0 0 {name=l166 lab=tap2_on}
C {lab_pin.sym} 820 670 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 820 0 0 {name=l169 lab=stored_tap2}
C {lab_pin.sym} 820 850 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 820 790 0 0 {name=l171 lab=tap2_on}
C {lab_pin.sym} 820 820 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M44 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l173 lab=tap2_on}
C {lab_pin.sym} 1020 730 0 0 {name=l174 lab=gate_drive2}
C {lab_pin.sym} 1020 670 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 820 0 0 {name=M45 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 820 0 0 {name=l177 lab=enable}
C {lab_pin.sym} 1020 850 0 0 {name=l178 lab=gate_drive2}
C {lab_pin.sym} 1020 790 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 1020 820 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 940 0 0 {name=M46 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 940 0 0 {name=l181 lab=tap2_on}
C {lab_pin.sym} 1020 970 0 0 {name=l182 lab=nand_foot2}
C {lab_pin.sym} 1020 910 0 0 {name=l183 lab=gate_drive2}
C {lab_pin.sym} 1020 940 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1060 0 0 {name=M47 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1060 0 0 {name=l185 lab=enable}
C {lab_pin.sym} 1020 1090 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1020 1030 0 0 {name=l187 lab=nand_foot2}
C {lab_pin.sym} 1020 1060 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M48 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l189 lab=gate_drive2}
C {lab_pin.sym} 1220 730 0 0 {name=l190 lab=g2}
C {lab_pin.sym} 1220 670 0 0 {name=l191 lab=vreg}
C {lab_pin.sym} 1220 700 0 0 {name=l192 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=M49 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 820 0 0 {name=l193 lab=gate_drive2}
C {lab_pin.sym} 1220 850 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 1220 790 0 0 {name=l195 lab=g2}
C {lab_pin.sym} 1220 820 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 940 0 0 {name=M50 l=0.13u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 940 0 0 {name=l197 lab=tap2_on}
C {lab_pin.sym} 1220 970 0 0 {name=l198 lab=vreg}
C {lab_pin.sym} 1220 910 0 0 {name=l199 lab=vreg}
C {lab_pin.sym} 1220 940 0 0 {name=l200 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M51 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l201 lab=ck}
C {lab_pin.sym} 1620 30 0 0 {name=l202 lab=pulse_stack}
C {lab_pin.sym} 1620 -30 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l205 lab=mask_next}
C {lab_pin.sym} 1620 150 0 0 {name=l206 lab=pulse}
C {lab_pin.sym} 1620 90 0 0 {name=l207 lab=pulse_stack}
C {lab_pin.sym} 1620 120 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 240 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l209 lab=clr_b}
C {lab_pin.sym} 1620 270 0 0 {name=l210 lab=pulse}
C {lab_pin.sym} 1620 210 0 0 {name=l211 lab=pulse_stack}
C {lab_pin.sym} 1620 240 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 360 0 0 {name=M54 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l213 lab=gate_drive1}
C {lab_pin.sym} 1620 390 0 0 {name=l214 lab=pulse_middle}
C {lab_pin.sym} 1620 330 0 0 {name=l215 lab=pulse_stack}
C {lab_pin.sym} 1620 360 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 480 0 0 {name=M55 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 480 0 0 {name=l217 lab=d_b}
C {lab_pin.sym} 1620 510 0 0 {name=l218 lab=pulse_middle}
C {lab_pin.sym} 1620 450 0 0 {name=l219 lab=pulse_stack}
C {lab_pin.sym} 1620 480 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l221 lab=gate_drive2}
C {lab_pin.sym} 1620 630 0 0 {name=l222 lab=pulse}
C {lab_pin.sym} 1620 570 0 0 {name=l223 lab=pulse_middle}
C {lab_pin.sym} 1620 600 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 720 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 720 0 0 {name=l225 lab=tap1_on}
C {lab_pin.sym} 1620 750 0 0 {name=l226 lab=pulse}
C {lab_pin.sym} 1620 690 0 0 {name=l227 lab=pulse_middle}
C {lab_pin.sym} 1620 720 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=M58 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=l229 lab=ck}
C {lab_pin.sym} 1620 870 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 1620 810 0 0 {name=l231 lab=pulse}
C {lab_pin.sym} 1620 840 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M59 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l233 lab=pulse}
C {lab_pin.sym} 1820 30 0 0 {name=l234 lab=gd}
C {lab_pin.sym} 1820 -30 0 0 {name=l235 lab=vreg}
C {lab_pin.sym} 1820 0 0 0 {name=l236 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M60 l=0.13u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l237 lab=pulse}
C {lab_pin.sym} 1820 150 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1820 90 0 0 {name=l239 lab=gd}
C {lab_pin.sym} 1820 120 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 240 0 0 {name=M61 l=0.2u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 240 0 0 {name=l241 lab=gd}
C {lab_pin.sym} 1820 270 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1820 210 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 1820 240 0 0 {name=l244 lab=vss}
T {FLOP T1} 40 -170 0 0 0.2 0.2 {}
T {FLOP T2} 40 530 0 0 0.2 0.2 {}
T {T1 takes the main state through M1 and M2, and T2 takes tap1_on, so each} 40 370 0 0 0.2 0.2 {}
T {stored node is high while the main group was on and a tap's g rises on} 40 406 0 0 0.2 0.2 {}
T {the flop's fast edge, as the main lane's g does} 40 442 0 0 0.2 0.2 {}
T {clr pulls stored low with the clock stopped, which reads as the main group off} 40 1070 0 0 0.2 0.2 {}
T {MASK AND CLEAR} 40 1230 0 0 0.2 0.2 {}
T {enable is mask with clr taken out, so the NANDs hold g1 and g2 low under clr} 40 1600 0 0 0.2 0.2 {}
T {whatever the flops hold} 40 1636 0 0 0.2 0.2 {}
T {TAP1 DRIVER} 840 -170 0 0 0.2 0.2 {}
T {TAP2 DRIVER} 840 530 0 0 0.2 0.2 {}
T {tap1_on is also T2's input and a term of the dummy} 840 370 0 0 0.2 0.2 {}
T {M48 and M49 sized for 12 units plus 17 fF, 100 ps edges at ss, as M39 and M40} 840 1070 0 0 0.2 0.2 {}
T {M41 and M50 return to vreg the charge that the final PMOS gates draw} 840 1106 0 0 0.2 0.2 {}
T {SHARED DUMMY PULSE} 1640 -170 0 0 0.2 0.2 {}
T {tap1 and tap2 never rise at the same edge, so one dummy serves the pair} 1640 970 0 0 0.2 0.2 {}
T {gd falls while ck is low unless g1 or g2 is about to rise, that is its g is low,} 1640 1006 0 0 0.2 0.2 {}
T {mask_next is high and its flop's input holds the main group off} 1640 1042 0 0 0.2 0.2 {}
T {M51 to M57 at 1.2 to 1.6 um so that three in series still finish at ss} 1640 1078 0 0 0.2 0.2 {}
T {M53 holds pulse high and gd low under clr} 1640 1114 0 0 0.2 0.2 {}
T {GD DRIVER} 1840 -170 0 0 0.2 0.2 {}
T {M59 and M60 at half the g driver, M61 makes up the charge} 1840 370 0 0 0.2 0.2 {}
