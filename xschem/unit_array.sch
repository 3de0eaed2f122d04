v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=pad}
C {ipin.sym} -400 40 0 0 {name=p1 lab=main0}
C {ipin.sym} -400 80 0 0 {name=p2 lab=main1}
C {ipin.sym} -400 120 0 0 {name=p3 lab=main2}
C {ipin.sym} -400 160 0 0 {name=p4 lab=main3}
C {ipin.sym} -400 240 0 0 {name=p6 lab=main5}
C {ipin.sym} -400 280 0 0 {name=p7 lab=main6}
C {ipin.sym} -400 320 0 0 {name=p8 lab=main7}
C {ipin.sym} -400 360 0 0 {name=p9 lab=main8}
C {ipin.sym} -400 400 0 0 {name=p10 lab=main9}
C {ipin.sym} -400 440 0 0 {name=p11 lab=tap1_0}
C {ipin.sym} -400 480 0 0 {name=p12 lab=tap1_1}
C {ipin.sym} -400 520 0 0 {name=p13 lab=tap1_2}
C {ipin.sym} -400 560 0 0 {name=p14 lab=tap1_3}
C {ipin.sym} -400 640 0 0 {name=p16 lab=tap1_5}
C {ipin.sym} -400 680 0 0 {name=p17 lab=tap1_6}
C {ipin.sym} -400 720 0 0 {name=p18 lab=tap1_7}
C {ipin.sym} -400 760 0 0 {name=p19 lab=tap1_8}
C {ipin.sym} -400 800 0 0 {name=p20 lab=tap1_9}
C {ipin.sym} -400 840 0 0 {name=p21 lab=tap2_0}
C {ipin.sym} -400 880 0 0 {name=p22 lab=tap2_1}
C {ipin.sym} -400 920 0 0 {name=p23 lab=tap2_2}
C {ipin.sym} -400 960 0 0 {name=p24 lab=tap2_3}
C {ipin.sym} -400 1040 0 0 {name=p26 lab=tap2_5}
C {ipin.sym} -400 1080 0 0 {name=p27 lab=tap2_6}
C {ipin.sym} -400 1120 0 0 {name=p28 lab=tap2_7}
C {ipin.sym} -400 1160 0 0 {name=p29 lab=tap2_8}
C {ipin.sym} -400 1200 0 0 {name=p30 lab=tap2_9}
C {ipin.sym} -400 1240 0 0 {name=p31 lab=dmain0}
C {ipin.sym} -400 1280 0 0 {name=p32 lab=dmain1}
C {ipin.sym} -400 1320 0 0 {name=p33 lab=dmain2}
C {ipin.sym} -400 1360 0 0 {name=p34 lab=dmain3}
C {ipin.sym} -400 1440 0 0 {name=p36 lab=dmain5}
C {ipin.sym} -400 1480 0 0 {name=p37 lab=dmain6}
C {ipin.sym} -400 1520 0 0 {name=p38 lab=dmain7}
C {ipin.sym} -400 1560 0 0 {name=p39 lab=dmain8}
C {ipin.sym} -400 1600 0 0 {name=p40 lab=dmain9}
C {ipin.sym} -400 1640 0 0 {name=p41 lab=dtap1_0}
C {ipin.sym} -400 1680 0 0 {name=p42 lab=dtap1_1}
C {ipin.sym} -400 1720 0 0 {name=p43 lab=dtap1_2}
C {ipin.sym} -400 1760 0 0 {name=p44 lab=dtap1_3}
C {ipin.sym} -400 1840 0 0 {name=p46 lab=dtap1_5}
C {ipin.sym} -400 1880 0 0 {name=p47 lab=dtap1_6}
C {ipin.sym} -400 1920 0 0 {name=p48 lab=dtap1_7}
C {ipin.sym} -400 1960 0 0 {name=p49 lab=dtap1_8}
C {ipin.sym} -400 2000 0 0 {name=p50 lab=dtap1_9}
C {ipin.sym} -400 2040 0 0 {name=p51 lab=dtap2_0}
C {ipin.sym} -400 2080 0 0 {name=p52 lab=dtap2_1}
C {ipin.sym} -400 2120 0 0 {name=p53 lab=dtap2_2}
C {ipin.sym} -400 2160 0 0 {name=p54 lab=dtap2_3}
C {ipin.sym} -400 2240 0 0 {name=p56 lab=dtap2_5}
C {ipin.sym} -400 2280 0 0 {name=p57 lab=dtap2_6}
C {ipin.sym} -400 2320 0 0 {name=p58 lab=dtap2_7}
C {ipin.sym} -400 2360 0 0 {name=p59 lab=dtap2_8}
C {ipin.sym} -400 2400 0 0 {name=p60 lab=dtap2_9}
C {iopin.sym} -400 2440 0 0 {name=p61 lab=vreg}
C {iopin.sym} -400 2480 0 0 {name=p62 lab=rep}
C {iopin.sym} -400 2520 0 0 {name=p63 lab=rep_source}
C {iopin.sym} -400 2560 0 0 {name=p64 lab=vss}
T {MAIN GROUPS} 0 60 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MM0 l=0.2u w=0.6u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=lmain0ag lab=main0}
C {lab_pin.sym} 20 170 0 0 {name=lmain0ad lab=pad}
C {lab_pin.sym} 20 230 0 0 {name=lmain0as lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=lmain0ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MDM0 l=0.2u w=0.6u ng=1 m=23 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=lmain0eg lab=dmain0}
C {lab_pin.sym} 20 570 0 0 {name=lmain0ed lab=vss}
C {lab_pin.sym} 20 630 0 0 {name=lmain0es lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=lmain0eb lab=vss}
T {2-bit step 1} -20 110 0 0 0.2 0.2 {}
T {dummy} -20 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MM1 l=0.2u w=0.6u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=lmain1ag lab=main1}
C {lab_pin.sym} 220 170 0 0 {name=lmain1ad lab=pad}
C {lab_pin.sym} 220 230 0 0 {name=lmain1as lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=lmain1ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MDM1 l=0.2u w=0.6u ng=1 m=13 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=lmain1eg lab=dmain1}
C {lab_pin.sym} 220 570 0 0 {name=lmain1ed lab=vss}
C {lab_pin.sym} 220 630 0 0 {name=lmain1es lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=lmain1eb lab=vss}
T {3-bit step 1 less g0} 180 110 0 0 0.2 0.2 {}
T {dummy} 180 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MM2 l=0.2u w=0.6u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=lmain2ag lab=main2}
C {lab_pin.sym} 420 170 0 0 {name=lmain2ad lab=pad}
C {lab_pin.sym} 420 230 0 0 {name=lmain2as lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=lmain2ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDM2 l=0.2u w=0.6u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=lmain2eg lab=dmain2}
C {lab_pin.sym} 420 570 0 0 {name=lmain2ed lab=vss}
C {lab_pin.sym} 420 630 0 0 {name=lmain2es lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=lmain2eb lab=vss}
T {2-bit step 2 less g1} 380 110 0 0 0.2 0.2 {}
T {dummy} 380 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MM3 l=0.2u w=0.6u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=lmain3ag lab=main3}
C {lab_pin.sym} 620 170 0 0 {name=lmain3ad lab=pad}
C {lab_pin.sym} 620 230 0 0 {name=lmain3as lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=lmain3ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MDM3 l=0.2u w=0.6u ng=1 m=26 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=lmain3eg lab=dmain3}
C {lab_pin.sym} 620 570 0 0 {name=lmain3ed lab=vss}
C {lab_pin.sym} 620 630 0 0 {name=lmain3es lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=lmain3eb lab=vss}
T {3-bit step 2 less g2} 580 110 0 0 0.2 0.2 {}
T {dummy} 580 670 0 0 0.2 0.2 {}
T {empty, see below} 780 110 0 0 0.2 0.2 {}
T {dummy} 780 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MM5 l=0.2u w=0.6u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=lmain5ag lab=main5}
C {lab_pin.sym} 1020 170 0 0 {name=lmain5ad lab=pad}
C {lab_pin.sym} 1020 230 0 0 {name=lmain5as lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=lmain5ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MDM5 l=0.2u w=0.6u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=lmain5eg lab=dmain5}
C {lab_pin.sym} 1020 570 0 0 {name=lmain5ed lab=vss}
C {lab_pin.sym} 1020 630 0 0 {name=lmain5es lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=lmain5eb lab=vss}
T {3-bit step 3} 980 110 0 0 0.2 0.2 {}
T {dummy} 980 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MM6 l=0.2u w=0.6u ng=1 m=38 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=lmain6ag lab=main6}
C {lab_pin.sym} 1220 170 0 0 {name=lmain6ad lab=pad}
C {lab_pin.sym} 1220 230 0 0 {name=lmain6as lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=lmain6ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MDM6 l=0.2u w=0.6u ng=1 m=38 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=lmain6eg lab=dmain6}
C {lab_pin.sym} 1220 570 0 0 {name=lmain6ed lab=vss}
C {lab_pin.sym} 1220 630 0 0 {name=lmain6es lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=lmain6eb lab=vss}
T {3-bit step 4} 1180 110 0 0 0.2 0.2 {}
T {dummy} 1180 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MM7 l=0.2u w=0.6u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=lmain7ag lab=main7}
C {lab_pin.sym} 1420 170 0 0 {name=lmain7ad lab=pad}
C {lab_pin.sym} 1420 230 0 0 {name=lmain7as lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=lmain7ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MDM7 l=0.2u w=0.6u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=lmain7eg lab=dmain7}
C {lab_pin.sym} 1420 570 0 0 {name=lmain7ed lab=vss}
C {lab_pin.sym} 1420 630 0 0 {name=lmain7es lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=lmain7eb lab=vss}
T {3-bit step 5} 1380 110 0 0 0.2 0.2 {}
T {dummy} 1380 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MM8 l=0.2u w=0.6u ng=1 m=43 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=lmain8ag lab=main8}
C {lab_pin.sym} 1620 170 0 0 {name=lmain8ad lab=pad}
C {lab_pin.sym} 1620 230 0 0 {name=lmain8as lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=lmain8ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MDM8 l=0.2u w=0.6u ng=1 m=43 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=lmain8eg lab=dmain8}
C {lab_pin.sym} 1620 570 0 0 {name=lmain8ed lab=vss}
C {lab_pin.sym} 1620 630 0 0 {name=lmain8es lab=vss}
C {lab_pin.sym} 1620 600 0 0 {name=lmain8eb lab=vss}
T {3-bit step 6} 1580 110 0 0 0.2 0.2 {}
T {dummy} 1580 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MM9 l=0.2u w=0.6u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=lmain9ag lab=main9}
C {lab_pin.sym} 1820 170 0 0 {name=lmain9ad lab=pad}
C {lab_pin.sym} 1820 230 0 0 {name=lmain9as lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=lmain9ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MDM9 l=0.2u w=0.6u ng=1 m=48 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=lmain9eg lab=dmain9}
C {lab_pin.sym} 1820 570 0 0 {name=lmain9ed lab=vss}
C {lab_pin.sym} 1820 630 0 0 {name=lmain9es lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=lmain9eb lab=vss}
T {3-bit step 7} 1780 110 0 0 0.2 0.2 {}
T {dummy} 1780 670 0 0 0.2 0.2 {}
T {TAP1 GROUPS} 0 960 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MT1_0 l=0.2u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=ltap10ag lab=tap1_0}
C {lab_pin.sym} 20 1070 0 0 {name=ltap10ad lab=pad}
C {lab_pin.sym} 20 1130 0 0 {name=ltap10as lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=ltap10ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MDT1_0 l=0.2u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=ltap10eg lab=dtap1_0}
C {lab_pin.sym} 20 1470 0 0 {name=ltap10ed lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=ltap10es lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=ltap10eb lab=vss}
T {dummy} -20 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MT1_1 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=ltap11ag lab=tap1_1}
C {lab_pin.sym} 220 1070 0 0 {name=ltap11ad lab=pad}
C {lab_pin.sym} 220 1130 0 0 {name=ltap11as lab=vss}
C {lab_pin.sym} 220 1100 0 0 {name=ltap11ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MDT1_1 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=ltap11eg lab=dtap1_1}
C {lab_pin.sym} 220 1470 0 0 {name=ltap11ed lab=vss}
C {lab_pin.sym} 220 1530 0 0 {name=ltap11es lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=ltap11eb lab=vss}
T {dummy} 180 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MT1_2 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=ltap12ag lab=tap1_2}
C {lab_pin.sym} 420 1070 0 0 {name=ltap12ad lab=pad}
C {lab_pin.sym} 420 1130 0 0 {name=ltap12as lab=vss}
C {lab_pin.sym} 420 1100 0 0 {name=ltap12ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MDT1_2 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=ltap12eg lab=dtap1_2}
C {lab_pin.sym} 420 1470 0 0 {name=ltap12ed lab=vss}
C {lab_pin.sym} 420 1530 0 0 {name=ltap12es lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=ltap12eb lab=vss}
T {dummy} 380 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MT1_3 l=0.2u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=ltap13ag lab=tap1_3}
C {lab_pin.sym} 620 1070 0 0 {name=ltap13ad lab=pad}
C {lab_pin.sym} 620 1130 0 0 {name=ltap13as lab=vss}
C {lab_pin.sym} 620 1100 0 0 {name=ltap13ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MDT1_3 l=0.2u w=0.6u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=ltap13eg lab=dtap1_3}
C {lab_pin.sym} 620 1470 0 0 {name=ltap13ed lab=vss}
C {lab_pin.sym} 620 1530 0 0 {name=ltap13es lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=ltap13eb lab=vss}
T {dummy} 580 1570 0 0 0.2 0.2 {}
T {empty} 780 1010 0 0 0.2 0.2 {}
T {dummy} 780 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MT1_5 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=ltap15ag lab=tap1_5}
C {lab_pin.sym} 1020 1070 0 0 {name=ltap15ad lab=pad}
C {lab_pin.sym} 1020 1130 0 0 {name=ltap15as lab=vss}
C {lab_pin.sym} 1020 1100 0 0 {name=ltap15ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MDT1_5 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=ltap15eg lab=dtap1_5}
C {lab_pin.sym} 1020 1470 0 0 {name=ltap15ed lab=vss}
C {lab_pin.sym} 1020 1530 0 0 {name=ltap15es lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=ltap15eb lab=vss}
T {dummy} 980 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MT1_6 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=ltap16ag lab=tap1_6}
C {lab_pin.sym} 1220 1070 0 0 {name=ltap16ad lab=pad}
C {lab_pin.sym} 1220 1130 0 0 {name=ltap16as lab=vss}
C {lab_pin.sym} 1220 1100 0 0 {name=ltap16ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MDT1_6 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=ltap16eg lab=dtap1_6}
C {lab_pin.sym} 1220 1470 0 0 {name=ltap16ed lab=vss}
C {lab_pin.sym} 1220 1530 0 0 {name=ltap16es lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=ltap16eb lab=vss}
T {dummy} 1180 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MT1_7 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1100 0 0 {name=ltap17ag lab=tap1_7}
C {lab_pin.sym} 1420 1070 0 0 {name=ltap17ad lab=pad}
C {lab_pin.sym} 1420 1130 0 0 {name=ltap17as lab=vss}
C {lab_pin.sym} 1420 1100 0 0 {name=ltap17ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MDT1_7 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1500 0 0 {name=ltap17eg lab=dtap1_7}
C {lab_pin.sym} 1420 1470 0 0 {name=ltap17ed lab=vss}
C {lab_pin.sym} 1420 1530 0 0 {name=ltap17es lab=vss}
C {lab_pin.sym} 1420 1500 0 0 {name=ltap17eb lab=vss}
T {dummy} 1380 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MT1_8 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=ltap18ag lab=tap1_8}
C {lab_pin.sym} 1620 1070 0 0 {name=ltap18ad lab=pad}
C {lab_pin.sym} 1620 1130 0 0 {name=ltap18as lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=ltap18ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MDT1_8 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=ltap18eg lab=dtap1_8}
C {lab_pin.sym} 1620 1470 0 0 {name=ltap18ed lab=vss}
C {lab_pin.sym} 1620 1530 0 0 {name=ltap18es lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=ltap18eb lab=vss}
T {dummy} 1580 1570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MT1_9 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=ltap19ag lab=tap1_9}
C {lab_pin.sym} 1820 1070 0 0 {name=ltap19ad lab=pad}
C {lab_pin.sym} 1820 1130 0 0 {name=ltap19as lab=vss}
C {lab_pin.sym} 1820 1100 0 0 {name=ltap19ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MDT1_9 l=0.2u w=0.6u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1500 0 0 {name=ltap19eg lab=dtap1_9}
C {lab_pin.sym} 1820 1470 0 0 {name=ltap19ed lab=vss}
C {lab_pin.sym} 1820 1530 0 0 {name=ltap19es lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=ltap19eb lab=vss}
T {dummy} 1780 1570 0 0 0.2 0.2 {}
T {TAP2 GROUPS} 0 1860 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MT2_0 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=ltap20ag lab=tap2_0}
C {lab_pin.sym} 20 1970 0 0 {name=ltap20ad lab=pad}
C {lab_pin.sym} 20 2030 0 0 {name=ltap20as lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=ltap20ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MDT2_0 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=ltap20eg lab=dtap2_0}
C {lab_pin.sym} 20 2370 0 0 {name=ltap20ed lab=vss}
C {lab_pin.sym} 20 2430 0 0 {name=ltap20es lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=ltap20eb lab=vss}
T {dummy} -20 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2000 0 0 {name=MT2_1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2000 0 0 {name=ltap21ag lab=tap2_1}
C {lab_pin.sym} 220 1970 0 0 {name=ltap21ad lab=pad}
C {lab_pin.sym} 220 2030 0 0 {name=ltap21as lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=ltap21ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2400 0 0 {name=MDT2_1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2400 0 0 {name=ltap21eg lab=dtap2_1}
C {lab_pin.sym} 220 2370 0 0 {name=ltap21ed lab=vss}
C {lab_pin.sym} 220 2430 0 0 {name=ltap21es lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=ltap21eb lab=vss}
T {dummy} 180 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MT2_2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2000 0 0 {name=ltap22ag lab=tap2_2}
C {lab_pin.sym} 420 1970 0 0 {name=ltap22ad lab=pad}
C {lab_pin.sym} 420 2030 0 0 {name=ltap22as lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=ltap22ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MDT2_2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=ltap22eg lab=dtap2_2}
C {lab_pin.sym} 420 2370 0 0 {name=ltap22ed lab=vss}
C {lab_pin.sym} 420 2430 0 0 {name=ltap22es lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=ltap22eb lab=vss}
T {dummy} 380 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MT2_3 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=ltap23ag lab=tap2_3}
C {lab_pin.sym} 620 1970 0 0 {name=ltap23ad lab=pad}
C {lab_pin.sym} 620 2030 0 0 {name=ltap23as lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=ltap23ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MDT2_3 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2400 0 0 {name=ltap23eg lab=dtap2_3}
C {lab_pin.sym} 620 2370 0 0 {name=ltap23ed lab=vss}
C {lab_pin.sym} 620 2430 0 0 {name=ltap23es lab=vss}
C {lab_pin.sym} 620 2400 0 0 {name=ltap23eb lab=vss}
T {dummy} 580 2470 0 0 0.2 0.2 {}
T {empty} 780 1910 0 0 0.2 0.2 {}
T {dummy} 780 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2000 0 0 {name=MT2_5 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2000 0 0 {name=ltap25ag lab=tap2_5}
C {lab_pin.sym} 1020 1970 0 0 {name=ltap25ad lab=pad}
C {lab_pin.sym} 1020 2030 0 0 {name=ltap25as lab=vss}
C {lab_pin.sym} 1020 2000 0 0 {name=ltap25ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2400 0 0 {name=MDT2_5 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=ltap25eg lab=dtap2_5}
C {lab_pin.sym} 1020 2370 0 0 {name=ltap25ed lab=vss}
C {lab_pin.sym} 1020 2430 0 0 {name=ltap25es lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=ltap25eb lab=vss}
T {dummy} 980 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MT2_6 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=ltap26ag lab=tap2_6}
C {lab_pin.sym} 1220 1970 0 0 {name=ltap26ad lab=pad}
C {lab_pin.sym} 1220 2030 0 0 {name=ltap26as lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=ltap26ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MDT2_6 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=ltap26eg lab=dtap2_6}
C {lab_pin.sym} 1220 2370 0 0 {name=ltap26ed lab=vss}
C {lab_pin.sym} 1220 2430 0 0 {name=ltap26es lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=ltap26eb lab=vss}
T {dummy} 1180 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MT2_7 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2000 0 0 {name=ltap27ag lab=tap2_7}
C {lab_pin.sym} 1420 1970 0 0 {name=ltap27ad lab=pad}
C {lab_pin.sym} 1420 2030 0 0 {name=ltap27as lab=vss}
C {lab_pin.sym} 1420 2000 0 0 {name=ltap27ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2400 0 0 {name=MDT2_7 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2400 0 0 {name=ltap27eg lab=dtap2_7}
C {lab_pin.sym} 1420 2370 0 0 {name=ltap27ed lab=vss}
C {lab_pin.sym} 1420 2430 0 0 {name=ltap27es lab=vss}
C {lab_pin.sym} 1420 2400 0 0 {name=ltap27eb lab=vss}
T {dummy} 1380 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MT2_8 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2000 0 0 {name=ltap28ag lab=tap2_8}
C {lab_pin.sym} 1620 1970 0 0 {name=ltap28ad lab=pad}
C {lab_pin.sym} 1620 2030 0 0 {name=ltap28as lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=ltap28ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MDT2_8 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=ltap28eg lab=dtap2_8}
C {lab_pin.sym} 1620 2370 0 0 {name=ltap28ed lab=vss}
C {lab_pin.sym} 1620 2430 0 0 {name=ltap28es lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=ltap28eb lab=vss}
T {dummy} 1580 2470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MT2_9 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=ltap29ag lab=tap2_9}
C {lab_pin.sym} 1820 1970 0 0 {name=ltap29ad lab=pad}
C {lab_pin.sym} 1820 2030 0 0 {name=ltap29as lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=ltap29ab lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MDT2_9 l=0.2u w=0.6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2400 0 0 {name=ltap29eg lab=dtap2_9}
C {lab_pin.sym} 1820 2370 0 0 {name=ltap29ed lab=vss}
C {lab_pin.sym} 1820 2430 0 0 {name=ltap29es lab=vss}
C {lab_pin.sym} 1820 2400 0 0 {name=ltap29eb lab=vss}
T {dummy} 1780 2470 0 0 0.2 0.2 {}
T {REPLICA} 0 2760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2900 0 0 {name=MR0 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2900 0 0 {name=lr0g lab=vreg}
C {lab_pin.sym} 20 2870 0 0 {name=lr0d lab=rep}
C {lab_pin.sym} 20 2930 0 0 {name=lr0s lab=rep_source}
C {lab_pin.sym} 20 2900 0 0 {name=lr0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2900 0 0 {name=MR1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2900 0 0 {name=lr1g lab=vreg}
C {lab_pin.sym} 220 2870 0 0 {name=lr1d lab=rep}
C {lab_pin.sym} 220 2930 0 0 {name=lr1s lab=rep_source}
C {lab_pin.sym} 220 2900 0 0 {name=lr1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2900 0 0 {name=MR2 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2900 0 0 {name=lr2g lab=vreg}
C {lab_pin.sym} 420 2870 0 0 {name=lr2d lab=rep}
C {lab_pin.sym} 420 2930 0 0 {name=lr2s lab=rep_source}
C {lab_pin.sym} 420 2900 0 0 {name=lr2b lab=vss}
T {Three separate instances, so that each unit draws its own mismatch.} 0 3200 0 0 0.3 0.3 {}
T {Sources on rep_source, the Kelvin line to the servo.} 0 3240 0 0 0.3 0.3 {}
T {Unit counts come from the levels bench at tt_27C_1v20, with the taps at their steady state.} 0 -300 0 0 0.3 0.3 {}
T {Units sink less as the pad falls, so the deep 3-bit groups hold up to 1.6 times their nominal count.} 0 -260 0 0 0.3 0.3 {}
T {Group 4 is empty. Exact steps in both modes would need about -0.8 units there, so the shortfall is spread over g0 to g3.} 0 -220 0 0 0.3 0.3 {}
T {Taps are rounded per step (2-bit g0, g1+g2, g3+g4 and 3-bit g0+g1, g2+g3, g4+g5), since the encoder only ever switches whole steps.} 0 -180 0 0 0.3 0.3 {}
T {Each dummy group has the count of its group, with drain and source on vss. The edge ring of layout dummies is left out.} 0 -140 0 0 0.3 0.3 {}
T {Gate line estimate: 100 um feed plus 3 um per unit, at 5 fF per 100 um. Drain bus to the pad: 40 fF.} 0 -100 0 0 0.3 0.3 {}
T {Gate lines, pad and replica wiring come from the drawn layout (layout/unit_array.tcl), extracted.} 0 -340 0 0 0.3 0.3 {}
