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
C {iopin.sym} -300 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p7 lab=vreg}
C {iopin.sym} -300 140 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=sample_stack}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l5 lab=ck}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=sample_stack}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l9 lab=d}
C {lab_pin.sym} 20 270 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 20 210 0 0 {name=l11 lab=sample}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 220 30 0 0 {name=l14 lab=precharge_stack}
C {lab_pin.sym} 220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 120 0 0 {name=l17 lab=clr}
C {lab_pin.sym} 220 150 0 0 {name=l18 lab=precharge}
C {lab_pin.sym} 220 90 0 0 {name=l19 lab=precharge_stack}
C {lab_pin.sym} 220 120 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l21 lab=sample}
C {lab_pin.sym} 220 270 0 0 {name=l22 lab=precharge_foot}
C {lab_pin.sym} 220 210 0 0 {name=l23 lab=precharge}
C {lab_pin.sym} 220 240 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 360 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 220 390 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 220 330 0 0 {name=l27 lab=precharge_foot}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l29 lab=clr}
C {lab_pin.sym} 220 510 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 450 0 0 {name=l31 lab=precharge}
C {lab_pin.sym} 220 480 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l33 lab=precharge}
C {lab_pin.sym} 420 30 0 0 {name=l34 lab=stored}
C {lab_pin.sym} 420 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=l37 lab=precharge}
C {lab_pin.sym} 420 150 0 0 {name=l38 lab=stored_foot}
C {lab_pin.sym} 420 90 0 0 {name=l39 lab=stored}
C {lab_pin.sym} 420 120 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 240 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 240 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 420 270 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 420 210 0 0 {name=l43 lab=stored_foot}
C {lab_pin.sym} 420 240 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M12 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l45 lab=stored}
C {lab_pin.sym} 620 30 0 0 {name=l46 lab=buffer}
C {lab_pin.sym} 620 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M13 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 120 0 0 {name=l49 lab=stored}
C {lab_pin.sym} 620 150 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 620 90 0 0 {name=l51 lab=buffer}
C {lab_pin.sym} 620 120 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M14 l=0.13u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l53 lab=buffer}
C {lab_pin.sym} 820 30 0 0 {name=l54 lab=gate_drive}
C {lab_pin.sym} 820 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=M15 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 0 {name=l57 lab=buffer}
C {lab_pin.sym} 820 150 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 820 90 0 0 {name=l59 lab=gate_drive}
C {lab_pin.sym} 820 120 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M16 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l61 lab=gate_drive}
C {lab_pin.sym} 1020 30 0 0 {name=l62 lab=g}
C {lab_pin.sym} 1020 -30 0 0 {name=l63 lab=vreg}
C {lab_pin.sym} 1020 0 0 0 {name=l64 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M17 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 120 0 0 {name=l65 lab=gate_drive}
C {lab_pin.sym} 1020 150 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1020 90 0 0 {name=l67 lab=g}
C {lab_pin.sym} 1020 120 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 240 0 0 {name=M25 l=0.13u w=14.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 0 {name=l69 lab=buffer}
C {lab_pin.sym} 1020 270 0 0 {name=l70 lab=vreg}
C {lab_pin.sym} 1020 210 0 0 {name=l71 lab=vreg}
C {lab_pin.sym} 1020 240 0 0 {name=l72 lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=M18 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 360 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 620 390 0 0 {name=l74 lab=pulse_stack}
C {lab_pin.sym} 620 330 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 620 360 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 480 0 0 {name=M19 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l77 lab=gate_drive}
C {lab_pin.sym} 620 510 0 0 {name=l78 lab=pulse}
C {lab_pin.sym} 620 450 0 0 {name=l79 lab=pulse_stack}
C {lab_pin.sym} 620 480 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 480 0 0 {name=M20 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 480 0 0 {name=l81 lab=d}
C {lab_pin.sym} 820 510 0 0 {name=l82 lab=pulse}
C {lab_pin.sym} 820 450 0 0 {name=l83 lab=pulse_stack}
C {lab_pin.sym} 820 480 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 480 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 480 0 0 {name=l85 lab=precharge}
C {lab_pin.sym} 1020 510 0 0 {name=l86 lab=pulse}
C {lab_pin.sym} 1020 450 0 0 {name=l87 lab=pulse_stack}
C {lab_pin.sym} 1020 480 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 820 630 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l91 lab=pulse}
C {lab_pin.sym} 820 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=M23 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 360 0 0 {name=l93 lab=pulse}
C {lab_pin.sym} 1220 390 0 0 {name=l94 lab=gd}
C {lab_pin.sym} 1220 330 0 0 {name=l95 lab=vreg}
C {lab_pin.sym} 1220 360 0 0 {name=l96 lab=vreg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=M24 l=0.13u w=4.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 480 0 0 {name=l97 lab=pulse}
C {lab_pin.sym} 1220 510 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1220 450 0 0 {name=l99 lab=gd}
C {lab_pin.sym} 1220 480 0 0 {name=l100 lab=vss}
T {RETIMING FLOP} 40 -170 0 0 0.2 0.2 {}
T {M5 and M8 clear the flop without a clock edge} 240 550 0 0 0.2 0.2 {}
T {clock devices at 0.4 um, 12 to 15 lanes load each clock} 40 310 0 0 0.2 0.2 {}
T {BUFFERS} 640 -170 0 0 0.2 0.2 {}
T {stored dips at ck rise when d is low, the buffers keep that dip off g} 640 190 0 0 0.2 0.2 {}
T {G DRIVER} 1040 -170 0 0 0.2 0.2 {}
T {M16 and M17 sized for 59 units plus 24 fF, 100 ps edges at ss} 1040 190 0 0 0.2 0.2 {}
T {M25 returns to vreg the charge that M16's gate draws while g is high} 1040 300 0 0 0.2 0.2 {}
T {DUMMY PULSE} 640 262 0 0 0.2 0.2 {}
T {gd falls while ck is low unless g is about to rise} 640 670 0 0 0.2 0.2 {}
T {d must settle before ck falls, or the dummy takes an extra charge} 640 706 0 0 0.2 0.2 {}
T {M21 pulls pulse high under clr, which holds gd low} 1040 550 0 0 0.2 0.2 {}
T {GD DRIVER} 1240 262 0 0 0.2 0.2 {}
T {M23 and M24 copy M16 and M17 so that g and gd draw the same charge} 1240 550 0 0 0.2 0.2 {}
