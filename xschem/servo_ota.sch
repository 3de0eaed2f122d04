v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=ibias}
C {ipin.sym} -400 40 0 0 {name=p1 lab=enable}
C {iopin.sym} -400 80 0 0 {name=p2 lab=rep}
C {iopin.sym} -400 120 0 0 {name=p3 lab=rext}
C {opin.sym} -400 160 0 0 {name=p4 lab=gate}
C {opin.sym} -400 200 0 0 {name=p5 lab=clamp}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {ENABLE} -100 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=Mie l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l0 lab=enb}
C {lab_pin.sym} -20 40 0 0 {name=l1 lab=enable}
C {lab_pin.sym} 20 10 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 40 0 0 {name=Mien l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 10 0 1 {name=l4 lab=enb}
C {lab_pin.sym} 240 40 0 0 {name=l5 lab=enable}
C {lab_pin.sym} 280 70 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 40 0 1 {name=l7 lab=vss}
T {REFERENCE AND BRIDGE} -100 250 0 0 0.3 0.3 {}
T {Ra is three strings of two units, Rb two strings of five, so the three-unit replica is held at rext x 4/15} -100 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MP0 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} -20 360 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 360 0 1 {name=l11 lab=vdd}
T {bench sinks 10 uA} 30 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=MPbr l=2u w=20u ng=2 m=19 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 1 {name=l12 lab=mirror}
C {lab_pin.sym} 240 360 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 280 330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 280 360 0 1 {name=l15 lab=vdd}
T {190 uA, of which 150 uA reach the replica and 40 uA rext} 290 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 360 0 0 {name=MPbs l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=lbs0 lab=top}
C {lab_pin.sym} 500 360 0 0 {name=lbs1 lab=enb}
C {lab_pin.sym} 540 330 0 1 {name=lbs2 lab=mirror}
C {lab_pin.sym} 540 360 0 1 {name=lbs3 lab=vdd}
T {Opens the bridge while disabled. It sits in the drain, where its 10 mV cost only headroom, because in the source the same drop would move the mirror ratio} 550 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 780 360 0 0 {name=Ra11 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 330 0 1 {name=l16 lab=top}
C {lab_pin.sym} 780 390 0 1 {name=l17 lab=ra_1}
C {sg13g2_pr/rppd.sym} 1040 360 0 0 {name=Ra12 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 330 0 1 {name=l18 lab=ra_1}
C {lab_pin.sym} 1040 390 0 1 {name=l19 lab=rep}
C {sg13g2_pr/rppd.sym} 1300 360 0 0 {name=Ra21 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 330 0 1 {name=lra21p lab=top}
C {lab_pin.sym} 1300 390 0 1 {name=lra21m lab=ra_2}
C {sg13g2_pr/rppd.sym} 1560 360 0 0 {name=Ra22 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 330 0 1 {name=lra22p lab=ra_2}
C {lab_pin.sym} 1560 390 0 1 {name=lra22m lab=rep}
C {sg13g2_pr/rppd.sym} 1820 360 0 0 {name=Ra31 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 330 0 1 {name=l20 lab=top}
C {lab_pin.sym} 1820 390 0 1 {name=lra31m lab=ra_3}
C {sg13g2_pr/rppd.sym} 2080 360 0 0 {name=Ra32 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2080 330 0 1 {name=lra32p lab=ra_3}
C {lab_pin.sym} 2080 390 0 1 {name=l21 lab=rep}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=Rb11 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=lrb11p lab=top}
C {lab_pin.sym} 0 550 0 1 {name=lrb11m lab=rb1_1}
C {sg13g2_pr/rppd.sym} 260 520 0 0 {name=Rb12 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 490 0 1 {name=lrb12p lab=rb1_1}
C {lab_pin.sym} 260 550 0 1 {name=lrb12m lab=rb1_2}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=Rb13 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 1 {name=lrb13p lab=rb1_2}
C {lab_pin.sym} 520 550 0 1 {name=lrb13m lab=rb1_3}
C {sg13g2_pr/rppd.sym} 780 520 0 0 {name=Rb14 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 490 0 1 {name=lrb14p lab=rb1_3}
C {lab_pin.sym} 780 550 0 1 {name=lrb14m lab=rb1_4}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=Rb15 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 490 0 1 {name=lrb15p lab=rb1_4}
C {lab_pin.sym} 1040 550 0 1 {name=lrb15m lab=rext}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=Rb21 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 1 {name=lrb21p lab=top}
C {lab_pin.sym} 0 670 0 1 {name=lrb21m lab=rb2_1}
C {sg13g2_pr/rppd.sym} 260 640 0 0 {name=Rb22 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 610 0 1 {name=lrb22p lab=rb2_1}
C {lab_pin.sym} 260 670 0 1 {name=lrb22m lab=rb2_2}
C {sg13g2_pr/rppd.sym} 520 640 0 0 {name=Rb23 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 610 0 1 {name=lrb23p lab=rb2_2}
C {lab_pin.sym} 520 670 0 1 {name=lrb23m lab=rb2_3}
C {sg13g2_pr/rppd.sym} 780 640 0 0 {name=Rb24 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 610 0 1 {name=lrb24p lab=rb2_3}
C {lab_pin.sym} 780 670 0 1 {name=lrb24m lab=rb2_4}
C {sg13g2_pr/rppd.sym} 1040 640 0 0 {name=Rb25 w=2e-6 l=9.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 610 0 1 {name=lrb25p lab=rb2_4}
C {lab_pin.sym} 1040 670 0 1 {name=lrb25m lab=rext}
T {OTA BIAS} -100 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l30 lab=vbo}
C {lab_pin.sym} -20 840 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 20 810 0 1 {name=l32 lab=ibias}
C {lab_pin.sym} 20 840 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 840 0 0 {name=MPen l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 1 {name=l34 lab=vbo}
C {lab_pin.sym} 240 840 0 0 {name=l35 lab=enable}
C {lab_pin.sym} 280 810 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 280 840 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 840 0 0 {name=MPt l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l38 lab=vbn}
C {lab_pin.sym} 500 840 0 0 {name=l39 lab=vbo}
C {lab_pin.sym} 540 810 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 540 840 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 840 0 0 {name=MNb l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 1 {name=l42 lab=vbn}
C {lab_pin.sym} 760 840 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 800 870 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 800 840 0 1 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 840 0 0 {name=MNt l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 1020 840 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 1060 870 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1060 840 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 840 0 0 {name=MNc l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 810 0 1 {name=l50 lab=vcp}
C {lab_pin.sym} 1280 840 0 0 {name=l51 lab=vbn}
C {lab_pin.sym} 1320 870 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1320 840 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPc l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l54 lab=vcp}
C {lab_pin.sym} -20 1000 0 0 {name=l55 lab=vcp}
C {lab_pin.sym} 20 970 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 0 0 {name=MPn l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 1 {name=l58 lab=vcn}
C {lab_pin.sym} 240 1000 0 0 {name=l59 lab=vbo}
C {lab_pin.sym} 280 970 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 280 1000 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1000 0 0 {name=MNn l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l62 lab=vcn}
C {lab_pin.sym} 500 1000 0 0 {name=l63 lab=vcn}
C {lab_pin.sym} 540 1030 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 540 1000 0 1 {name=l65 lab=vss}
T {INPUT PAIR AND FOLDED CASCODE} -100 1210 0 0 0.3 0.3 {}
T {tail 8 uA, folding sources 12 uA} -100 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=M1 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l66 lab=f1}
C {lab_pin.sym} -20 1320 0 0 {name=l67 lab=rep}
C {lab_pin.sym} 20 1350 0 1 {name=l68 lab=tail}
C {lab_pin.sym} 20 1320 0 1 {name=l69 lab=vss}
T {weak inversion. The bridge moves both inputs about 8 times their difference, so the pair is kept small to keep that common mode off the tail node} 30 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=M2 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l70 lab=f2}
C {lab_pin.sym} 240 1320 0 0 {name=l71 lab=rext}
C {lab_pin.sym} 280 1350 0 1 {name=l72 lab=tail}
C {lab_pin.sym} 280 1320 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1320 0 0 {name=MPf1 l=2u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1350 0 1 {name=l74 lab=f1}
C {lab_pin.sym} 500 1320 0 0 {name=l75 lab=vbo}
C {lab_pin.sym} 540 1290 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 540 1320 0 1 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1320 0 0 {name=MPf2 l=2u w=6u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1350 0 1 {name=l78 lab=f2}
C {lab_pin.sym} 760 1320 0 0 {name=l79 lab=vbo}
C {lab_pin.sym} 800 1290 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 800 1320 0 1 {name=l81 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=Mc1 l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1350 0 1 {name=l82 lab=gate}
C {lab_pin.sym} 1020 1320 0 0 {name=l83 lab=vcp}
C {lab_pin.sym} 1060 1290 0 1 {name=l84 lab=f1}
C {lab_pin.sym} 1060 1320 0 1 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1320 0 0 {name=Mc2 l=0.5u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=l86 lab=d2}
C {lab_pin.sym} 1280 1320 0 0 {name=l87 lab=vcp}
C {lab_pin.sym} 1320 1290 0 1 {name=l88 lab=f2}
C {lab_pin.sym} 1320 1320 0 1 {name=l89 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1480 0 0 {name=Mn3 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l90 lab=gate}
C {lab_pin.sym} -20 1480 0 0 {name=l91 lab=vcn}
C {lab_pin.sym} 20 1510 0 1 {name=l92 lab=s1}
C {lab_pin.sym} 20 1480 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1480 0 0 {name=Mn4 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1450 0 1 {name=l94 lab=d2}
C {lab_pin.sym} 240 1480 0 0 {name=l95 lab=vcn}
C {lab_pin.sym} 280 1510 0 1 {name=l96 lab=s2}
C {lab_pin.sym} 280 1480 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1480 0 0 {name=Mn1 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1450 0 1 {name=l98 lab=s1}
C {lab_pin.sym} 500 1480 0 0 {name=l99 lab=d2}
C {lab_pin.sym} 540 1510 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 540 1480 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1480 0 0 {name=Mn2 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1450 0 1 {name=l102 lab=s2}
C {lab_pin.sym} 760 1480 0 0 {name=l103 lab=d2}
C {lab_pin.sym} 800 1510 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 800 1480 0 1 {name=l105 lab=vss}
T {COMPENSATION} -100 1690 0 0 0.3 0.3 {}
T {Cc floats while the rext clamp holds the gate up, so the integrator keeps its state. While disabled it is charged to the Vsg of a 1:60 pass replica, so the pass restarts near 60 uA} -100 1715 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rz w=0.5e-6 l=105e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l106 lab=gate}
C {lab_pin.sym} 0 1830 0 1 {name=l107 lab=x}
T {54 kOhm, 4.1 pF, zero near 0.7 MHz, which holds the idle margin with the small bleeder} 30 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 1800 0 0 {name=Cc model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1770 0 1 {name=l108 lab=x}
C {lab_pin.sym} 260 1830 0 1 {name=l109 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=My1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l110 lab=y}
C {lab_pin.sym} 500 1800 0 0 {name=l111 lab=detb}
C {lab_pin.sym} 540 1830 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 540 1800 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=My2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l114 lab=y}
C {lab_pin.sym} 760 1800 0 0 {name=l115 lab=enb}
C {lab_pin.sym} 800 1830 0 1 {name=l116 lab=w}
C {lab_pin.sym} 800 1800 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MPw l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1830 0 1 {name=l118 lab=w}
C {lab_pin.sym} 1020 1800 0 0 {name=l119 lab=ibias}
C {lab_pin.sym} 1060 1770 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1060 1800 0 1 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1800 0 0 {name=MPwd l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1830 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1280 1800 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1320 1770 0 1 {name=l124 lab=w}
C {lab_pin.sym} 1320 1800 0 1 {name=l125 lab=w}
T {pass replica 1:60} 1330 1840 0 0 0.15 0.15 {}
T {SLEW BOOST} -100 2010 0 0 0.3 0.3 {}
T {Quarter copies of the folded current are compared with 2.2 uA and 1.4 uA (balance 1.8 uA). Only the excess, times 3, drives x, so the loop is linear within about 30 mV of balance} -100 2035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=Mn7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l126 lab=k1}
C {lab_pin.sym} -20 2120 0 0 {name=l127 lab=vcn}
C {lab_pin.sym} 20 2150 0 1 {name=l128 lab=s5}
C {lab_pin.sym} 20 2120 0 1 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2120 0 0 {name=Mn5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2090 0 1 {name=l130 lab=s5}
C {lab_pin.sym} 240 2120 0 0 {name=l131 lab=d2}
C {lab_pin.sym} 280 2150 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 280 2120 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2120 0 0 {name=MPk1 l=2u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2150 0 1 {name=l134 lab=k1}
C {lab_pin.sym} 500 2120 0 0 {name=l135 lab=vbo}
C {lab_pin.sym} 540 2090 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 540 2120 0 1 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2120 0 0 {name=MPk1d l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2150 0 1 {name=l138 lab=k1}
C {lab_pin.sym} 760 2120 0 0 {name=l139 lab=k1}
C {lab_pin.sym} 800 2090 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 800 2120 0 1 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2120 0 0 {name=MPk1e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 1 {name=l142 lab=k1}
C {lab_pin.sym} 1020 2120 0 0 {name=l143 lab=enable}
C {lab_pin.sym} 1060 2090 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1060 2120 0 1 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2120 0 0 {name=Mq l=1u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2150 0 1 {name=l146 lab=qd}
C {lab_pin.sym} 1280 2120 0 0 {name=l147 lab=k1}
C {lab_pin.sym} 1320 2090 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 1320 2120 0 1 {name=l149 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2280 0 0 {name=Mqd l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l150 lab=qd}
C {lab_pin.sym} -20 2280 0 0 {name=l151 lab=qd}
C {lab_pin.sym} 20 2310 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 20 2280 0 1 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2280 0 0 {name=Mqo l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2250 0 1 {name=l154 lab=x}
C {lab_pin.sym} 240 2280 0 0 {name=l155 lab=qd}
C {lab_pin.sym} 280 2310 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 280 2280 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2280 0 0 {name=Mn8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2250 0 1 {name=l158 lab=k2}
C {lab_pin.sym} 500 2280 0 0 {name=l159 lab=vcn}
C {lab_pin.sym} 540 2310 0 1 {name=l160 lab=s6}
C {lab_pin.sym} 540 2280 0 1 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2280 0 0 {name=Mn6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2250 0 1 {name=l162 lab=s6}
C {lab_pin.sym} 760 2280 0 0 {name=l163 lab=d2}
C {lab_pin.sym} 800 2310 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 800 2280 0 1 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2280 0 0 {name=MPk2 l=2u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2310 0 1 {name=l166 lab=k2}
C {lab_pin.sym} 1020 2280 0 0 {name=l167 lab=vbo}
C {lab_pin.sym} 1060 2250 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 1060 2280 0 1 {name=l169 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2280 0 0 {name=MNk2d l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2250 0 1 {name=l170 lab=k2}
C {lab_pin.sym} 1280 2280 0 0 {name=l171 lab=k2}
C {lab_pin.sym} 1320 2310 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1320 2280 0 1 {name=l173 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MNk2e l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l174 lab=k2}
C {lab_pin.sym} -20 2440 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 20 2470 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 20 2440 0 1 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2440 0 0 {name=Mr l=2u w=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2410 0 1 {name=l178 lab=rd}
C {lab_pin.sym} 240 2440 0 0 {name=l179 lab=k2}
C {lab_pin.sym} 280 2470 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 280 2440 0 1 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2440 0 0 {name=MPrd l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2470 0 1 {name=l182 lab=rd}
C {lab_pin.sym} 500 2440 0 0 {name=l183 lab=rd}
C {lab_pin.sym} 540 2410 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 540 2440 0 1 {name=l185 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2440 0 0 {name=MPro l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2470 0 1 {name=l186 lab=x}
C {lab_pin.sym} 760 2440 0 0 {name=l187 lab=rd}
C {lab_pin.sym} 800 2410 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 800 2440 0 1 {name=l189 lab=vdd}
T {REXT CLAMP} -100 2650 0 0 0.3 0.3 {}
T {clamp is high while disabled, while rext is below the trip point, or while vreg overshoots} -100 2675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2760 0 0 {name=MPd l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2790 0 1 {name=l190 lab=det}
C {lab_pin.sym} -20 2760 0 0 {name=l191 lab=vbo}
C {lab_pin.sym} 20 2730 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 20 2760 0 1 {name=l193 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2760 0 0 {name=MPde l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2790 0 1 {name=l194 lab=det}
C {lab_pin.sym} 240 2760 0 0 {name=l195 lab=enable}
C {lab_pin.sym} 280 2730 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 280 2760 0 1 {name=l197 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2760 0 0 {name=Md l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2730 0 1 {name=l198 lab=det}
C {lab_pin.sym} 500 2760 0 0 {name=l199 lab=rext}
C {lab_pin.sym} 540 2790 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 540 2760 0 1 {name=l201 lab=vss}
T {trips at rext 0.40 to 0.50 V over corners} 550 2800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2760 0 0 {name=Mi1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2790 0 1 {name=l202 lab=detb}
C {lab_pin.sym} 760 2760 0 0 {name=l203 lab=det}
C {lab_pin.sym} 800 2730 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 800 2760 0 1 {name=l205 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2760 0 0 {name=Mi1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2730 0 1 {name=l206 lab=detb}
C {lab_pin.sym} 1020 2760 0 0 {name=l207 lab=det}
C {lab_pin.sym} 1060 2790 0 1 {name=l208 lab=vss}
C {lab_pin.sym} 1060 2760 0 1 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2760 0 0 {name=Mi2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2790 0 1 {name=l210 lab=clamp}
C {lab_pin.sym} 1280 2760 0 0 {name=l211 lab=detb}
C {lab_pin.sym} 1320 2730 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 1320 2760 0 1 {name=l213 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=Mi2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l214 lab=clamp}
C {lab_pin.sym} -20 2920 0 0 {name=l215 lab=detb}
C {lab_pin.sym} 20 2950 0 1 {name=l216 lab=clamp_mid}
C {lab_pin.sym} 20 2920 0 1 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2920 0 0 {name=Mpg l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2950 0 1 {name=l218 lab=gate}
C {lab_pin.sym} 240 2920 0 0 {name=l219 lab=detb}
C {lab_pin.sym} 280 2890 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 280 2920 0 1 {name=l221 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2920 0 0 {name=Mi3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2950 0 1 {name=li3p0 lab=clamp}
C {lab_pin.sym} 500 2920 0 0 {name=li3p1 lab=overb}
C {lab_pin.sym} 540 2890 0 1 {name=li3p2 lab=vdd}
C {lab_pin.sym} 540 2920 0 1 {name=li3p3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2920 0 0 {name=Mi3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2890 0 1 {name=li3n0 lab=clamp_mid}
C {lab_pin.sym} 760 2920 0 0 {name=li3n1 lab=overb}
C {lab_pin.sym} 800 2950 0 1 {name=li3n2 lab=vss}
C {lab_pin.sym} 800 2920 0 1 {name=li3n3 lab=vss}
T {OVERSHOOT DETECTOR} -100 3090 0 0 0.3 0.3 {}
T {A PMOS pair raises over when rext sits about 20 mV above rep, that is while vreg overshoots, and clamp then discharges vreg. The OTA's own pair cannot see this, because the strong replica pulls both inputs down to about 0.5 V, where its tail has no headroom} -100 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPot l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=lpot0 lab=over_tail}
C {lab_pin.sym} -20 3200 0 0 {name=lpot1 lab=vbo}
C {lab_pin.sym} 20 3170 0 1 {name=lpot2 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=lpot3 lab=vdd}
T {1 uA} 30 3240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3200 0 0 {name=MPoa l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3230 0 1 {name=lpoa0 lab=over}
C {lab_pin.sym} 240 3200 0 0 {name=lpoa1 lab=rep}
C {lab_pin.sym} 280 3170 0 1 {name=lpoa2 lab=over_tail}
C {lab_pin.sym} 280 3200 0 1 {name=lpoa3 lab=over_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3200 0 0 {name=MPob l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3230 0 1 {name=lpob0 lab=over_ref}
C {lab_pin.sym} 500 3200 0 0 {name=lpob1 lab=rext}
C {lab_pin.sym} 540 3170 0 1 {name=lpob2 lab=over_tail}
C {lab_pin.sym} 540 3200 0 1 {name=lpob3 lab=over_tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3200 0 0 {name=MNod l=2u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3170 0 1 {name=lnod0 lab=over_ref}
C {lab_pin.sym} 760 3200 0 0 {name=lnod1 lab=over_ref}
C {lab_pin.sym} 800 3230 0 1 {name=lnod2 lab=vss}
C {lab_pin.sym} 800 3200 0 1 {name=lnod3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3360 0 0 {name=MNom l=2u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3330 0 1 {name=lnom0 lab=over}
C {lab_pin.sym} 1280 3360 0 0 {name=lnom1 lab=over_ref}
C {lab_pin.sym} 1320 3390 0 1 {name=lnom2 lab=vss}
C {lab_pin.sym} 1320 3360 0 1 {name=lnom3 lab=vss}
T {7:5, so the pair trips at a 1.4:1 split, 19 to 29 mV over corners, whatever its common mode} 1330 3400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3200 0 0 {name=MNoe l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3170 0 1 {name=lnoe0 lab=over}
C {lab_pin.sym} 1020 3200 0 0 {name=lnoe1 lab=enb}
C {lab_pin.sym} 1060 3230 0 1 {name=lnoe2 lab=vss}
C {lab_pin.sym} 1060 3200 0 1 {name=lnoe3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3200 0 0 {name=Mi4p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3230 0 1 {name=li4p0 lab=overb}
C {lab_pin.sym} 1280 3200 0 0 {name=li4p1 lab=over}
C {lab_pin.sym} 1320 3170 0 1 {name=li4p2 lab=vdd}
C {lab_pin.sym} 1320 3200 0 1 {name=li4p3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=Mi4n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=li4n0 lab=overb}
C {lab_pin.sym} -20 3360 0 0 {name=li4n1 lab=over}
C {lab_pin.sym} 20 3390 0 1 {name=li4n2 lab=vss}
C {lab_pin.sym} 20 3360 0 1 {name=li4n3 lab=vss}
