v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=gate}
C {ipin.sym} -400 40 0 0 {name=p1 lab=enable}
C {ipin.sym} -400 80 0 0 {name=p2 lab=clamp}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vreg}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
T {PASS DEVICE} -100 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=Mpass l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l0 lab=vreg}
C {lab_pin.sym} -20 40 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 20 10 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l3 lab=vdd}
T {0.56 mA at 150 mV dropout, ss 85C, gate at 0.2 V; short, so its gate pole stays high} 30 80 0 0 0.15 0.15 {}
T {DECOUPLING AND BLEEDER} -100 250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=Cv model=cap_cmim w=75e-6 l=75e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 0 330 0 1 {name=l4 lab=vreg}
C {lab_pin.sym} 0 390 0 1 {name=l5 lab=vss}
T {168 pF, 112500 um2} 30 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 260 360 0 0 {name=Rbl w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 330 0 1 {name=l6 lab=vreg}
C {lab_pin.sym} 260 390 0 1 {name=l7 lab=vss}
T {20 uA minimum load. It sets the idle gm of the pass device, and with it the idle crossover against the Rz Cc zero} 290 400 0 0 0.15 0.15 {}
T {DISABLE AND CLAMP} -100 570 0 0 0.3 0.3 {}
T {the discharge on clamp is kept weak, because the clamp releases late and a strong one undershoots} -100 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=Mpu l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l8 lab=gate}
C {lab_pin.sym} -20 680 0 0 {name=l9 lab=enable}
C {lab_pin.sym} 20 650 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=Mip l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 710 0 1 {name=l12 lab=enb}
C {lab_pin.sym} 240 680 0 0 {name=l13 lab=enable}
C {lab_pin.sym} 280 650 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 280 680 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=Min l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 1 {name=l16 lab=enb}
C {lab_pin.sym} 500 680 0 0 {name=l17 lab=enable}
C {lab_pin.sym} 540 710 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 540 680 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 680 0 0 {name=Mde l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 650 0 1 {name=l20 lab=vreg}
C {lab_pin.sym} 760 680 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 800 710 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 800 680 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=Mdc l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l24 lab=vreg}
C {lab_pin.sym} 1020 680 0 0 {name=l25 lab=clamp}
C {lab_pin.sym} 1060 710 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1060 680 0 1 {name=l27 lab=vss}
T {about 0.2 mA, for 168 pF} 1070 720 0 0 0.15 0.15 {}
