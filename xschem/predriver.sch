v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 20 0 0 {name=p2 lab=ck}
C {ipin.sym} -300 40 0 0 {name=p3 lab=clr}
C {opin.sym} -300 60 0 0 {name=p4 lab=g}
C {opin.sym} -300 80 0 0 {name=p5 lab=gd}
C {opin.sym} -300 100 0 0 {name=p6 lab=q}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p8 lab=vreg}
C {iopin.sym} -300 160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sample_stack_next}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=sample_next}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=sample_stack_next}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=d}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 210 0 0 {name=l11 lab=sample_next}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=precharge_stack_next}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l17 lab=clr}
C {lab_pin.sym} 220 150 0 0 {name=l18 lab=precharge_next}
C {lab_pin.sym} 220 90 0 0 {name=l19 lab=precharge_stack_next}
C {lab_pin.sym} 220 120 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l21 lab=sample_next}
C {lab_pin.sym} 220 270 0 0 {name=l22 lab=precharge_foot_next}
C {lab_pin.sym} 220 210 0 0 {name=l23 lab=precharge_next}
C {lab_pin.sym} 220 240 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 220 390 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=precharge_foot_next}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l29 lab=clr}
C {lab_pin.sym} 220 510 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l31 lab=precharge_next}
C {lab_pin.sym} 220 480 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=precharge_next}
C {lab_pin.sym} 420 30 0 0 {name=l34 lab=stored_next}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l37 lab=precharge_next}
C {lab_pin.sym} 420 150 0 0 {name=l38 lab=stored_foot_next}
C {lab_pin.sym} 420 90 0 0 {name=l39 lab=stored_next}
C {lab_pin.sym} 420 120 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 420 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 420 210 0 0 {name=l43 lab=stored_foot_next}
C {lab_pin.sym} 420 240 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l45 lab=stored_next}
C {lab_pin.sym} 620 30 0 0 {name=l46 lab=next}
C {lab_pin.sym} 620 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l49 lab=stored_next}
C {lab_pin.sym} 620 150 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 90 0 0 {name=l51 lab=next}
C {lab_pin.sym} 620 120 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l53 lab=next}
C {lab_pin.sym} 20 730 0 0 {name=l54 lab=sample_stack}
C {lab_pin.sym} 20 670 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 20 850 0 0 {name=l58 lab=sample}
C {lab_pin.sym} 20 790 0 0 {name=l59 lab=sample_stack}
C {lab_pin.sym} 20 820 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 940 0 0 {name=l61 lab=next}
C {lab_pin.sym} 20 970 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 20 910 0 0 {name=l63 lab=sample}
C {lab_pin.sym} 20 940 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 700 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 220 730 0 0 {name=l66 lab=precharge_stack}
C {lab_pin.sym} 220 670 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 820 0 0 {name=l69 lab=clr}
C {lab_pin.sym} 220 850 0 0 {name=l70 lab=precharge}
C {lab_pin.sym} 220 790 0 0 {name=l71 lab=precharge_stack}
C {lab_pin.sym} 220 820 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 940 0 0 {name=l73 lab=sample}
C {lab_pin.sym} 220 970 0 0 {name=l74 lab=precharge_foot}
C {lab_pin.sym} 220 910 0 0 {name=l75 lab=precharge}
C {lab_pin.sym} 220 940 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1060 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 220 1090 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 220 1030 0 0 {name=l79 lab=precharge_foot}
C {lab_pin.sym} 220 1060 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1180 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1180 0 0 {name=l81 lab=clr}
C {lab_pin.sym} 220 1210 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 220 1150 0 0 {name=l83 lab=precharge}
C {lab_pin.sym} 220 1180 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l85 lab=precharge}
C {lab_pin.sym} 420 730 0 0 {name=l86 lab=stored}
C {lab_pin.sym} 420 670 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 420 700 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 820 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 820 0 0 {name=l89 lab=precharge}
C {lab_pin.sym} 420 850 0 0 {name=l90 lab=stored_foot}
C {lab_pin.sym} 420 790 0 0 {name=l91 lab=stored}
C {lab_pin.sym} 420 820 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 940 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 940 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 420 970 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 420 910 0 0 {name=l95 lab=stored_foot}
C {lab_pin.sym} 420 940 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=l97 lab=stored}
C {lab_pin.sym} 820 730 0 0 {name=l98 lab=q}
C {lab_pin.sym} 820 670 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 820 700 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 820 0 0 {name=l101 lab=stored}
C {lab_pin.sym} 820 850 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 820 790 0 0 {name=l103 lab=q}
C {lab_pin.sym} 820 820 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M14 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l105 lab=q}
C {lab_pin.sym} 1020 730 0 0 {name=l106 lab=gate_drive}
C {lab_pin.sym} 1020 670 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 700 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 820 0 0 {name=M15 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 820 0 0 {name=l109 lab=q}
C {lab_pin.sym} 1020 850 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1020 790 0 0 {name=l111 lab=gate_drive}
C {lab_pin.sym} 1020 820 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=M16 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l113 lab=gate_drive}
C {lab_pin.sym} 1220 730 0 0 {name=l114 lab=g}
C {lab_pin.sym} 1220 670 0 0 {name=l115 lab=vreg}
C {lab_pin.sym} 1220 700 0 0 {name=l116 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=M17 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 820 0 0 {name=l117 lab=gate_drive}
C {lab_pin.sym} 1220 850 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1220 790 0 0 {name=l119 lab=g}
C {lab_pin.sym} 1220 820 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 940 0 0 {name=M25 l=0.13u w=14.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 940 0 0 {name=l121 lab=q}
C {lab_pin.sym} 1220 970 0 0 {name=l122 lab=vreg}
C {lab_pin.sym} 1220 910 0 0 {name=l123 lab=vreg}
C {lab_pin.sym} 1220 940 0 0 {name=l124 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=M18 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l125 lab=ck}
C {lab_pin.sym} 820 1430 0 0 {name=l126 lab=pulse_stack}
C {lab_pin.sym} 820 1370 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 820 1400 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1520 0 0 {name=M19 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1520 0 0 {name=l129 lab=gate_drive}
C {lab_pin.sym} 820 1550 0 0 {name=l130 lab=pulse}
C {lab_pin.sym} 820 1490 0 0 {name=l131 lab=pulse_stack}
C {lab_pin.sym} 820 1520 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1640 0 0 {name=M20 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1640 0 0 {name=l133 lab=next}
C {lab_pin.sym} 820 1670 0 0 {name=l134 lab=pulse}
C {lab_pin.sym} 820 1610 0 0 {name=l135 lab=pulse_stack}
C {lab_pin.sym} 820 1640 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1760 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1760 0 0 {name=l137 lab=ck}
C {lab_pin.sym} 820 1790 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 820 1730 0 0 {name=l139 lab=pulse}
C {lab_pin.sym} 820 1760 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=M23 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l141 lab=pulse}
C {lab_pin.sym} 1220 1430 0 0 {name=l142 lab=gd}
C {lab_pin.sym} 1220 1370 0 0 {name=l143 lab=vreg}
C {lab_pin.sym} 1220 1400 0 0 {name=l144 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1520 0 0 {name=M24 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1520 0 0 {name=l145 lab=pulse}
C {lab_pin.sym} 1220 1550 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1220 1490 0 0 {name=l147 lab=gd}
C {lab_pin.sym} 1220 1520 0 0 {name=l148 lab=vss}
T {FLOP F0, THE SYMBOL AHEAD} 40 -170 0 0 0.2 0.2 {}
T {M31 and M34 clear F0, M5 and M8 clear F1, without a clock edge} 40 1110 0 0 0.2 0.2 {}
T {clock devices at 0.4 um, 12 to 15 lanes load each clock, but M33 and M7 at 1.0 um} 40 1146 0 0 0.2 0.2 {}
T {M33 and M7 discharge precharge early in the slow clock edge, which holds the hold time} 40 1182 0 0 0.2 0.2 {}
T {at ss under 65 ps, 85 ps at 0.4 um} 40 1218 0 0 0.2 0.2 {}
T {F0 OUTPUT} 640 -170 0 0 0.2 0.2 {}
T {M38 and M39 load only F1's input and M20} 640 190 0 0 0.2 0.2 {}
T {FLOP F1, THE SYMBOL ON G} 40 530 0 0 0.2 0.2 {}
T {BUFFERS} 840 530 0 0 0.2 0.2 {}
T {stored dips at ck rise when F1 captures off, the buffers keep that dip off g} 840 890 0 0 0.2 0.2 {}
T {q is F1's state on vdd, the d of the group's tap pair} 840 926 0 0 0.2 0.2 {}
T {G DRIVER} 1240 530 0 0 0.2 0.2 {}
T {M16 and M17 sized for 59 units plus 24 fF, 100 ps edges at ss} 1240 1010 0 0 0.2 0.2 {}
T {M25 returns to vreg the charge that M16's gate draws while g is high} 1240 1046 0 0 0.2 0.2 {}
T {DUMMY PULSE} 840 1230 0 0 0.2 0.2 {}
T {gd falls while ck is low unless g is about to rise, that is g low and F0 on} 840 1910 0 0 0.2 0.2 {}
T {it reads F0 and F1 only, so a late d no longer costs a charge} 840 1946 0 0 0.2 0.2 {}
T {under clr F0 holds off, so M20 holds pulse high and gd low} 840 1982 0 0 0.2 0.2 {}
T {GD DRIVER} 1240 1230 0 0 0.2 0.2 {}
T {M23 and M24 copy M16 and M17 so that g and gd draw the same charge} 1240 1670 0 0 0.2 0.2 {}
