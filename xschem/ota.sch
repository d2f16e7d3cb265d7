v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=SUMP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=SUMN}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VBPC}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBNC}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=VBN}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=P1}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=P1B}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=P2}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=P2B}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=RST}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=RSTB}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M0 l=4u w=16u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {tail 60 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 0 0 0 {name=M1 l=2u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 1 {name=l5 lab=FP}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=SUMP}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=TAIL}
T {pair, 640 um2 each for 1/f} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M2 l=2u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=FN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=SUMN}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 0 0 0 {name=M3 l=1u w=4u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VBNC}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=FP}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {cascode 30 uA, Vdsat 0.17 V} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M4 l=1u w=4u ng=1 m=6 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=VBNC}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=FN}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M5 l=1u w=5u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VBPC}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l23 lab=XP}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {cascode 30 uA, Vdsat 0.2 V} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M6 l=1u w=5u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=VBPC}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=XN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=M7 l=4u w=16u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l29 lab=XP}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 340 170 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=VDD}
T {load 30 uA, long for 1/f} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 200 0 0 {name=M8 l=4u w=16u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l33 lab=XN}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 660 170 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 660 200 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=M9 l=6u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=FP}
C {devices/lab_pin.sym} 940 200 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=DP}
C {devices/lab_pin.sym} 980 200 0 1 {name=l40 lab=VSS}
T {sink, 2/3 fixed, 60 uA total} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=M10 l=6u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l41 lab=FN}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l43 lab=DN}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M11 l=6u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l45 lab=FP}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=CG}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l47 lab=DP}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 lab=VSS}
T {sink, 1/3 under CMFB} 1640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M12 l=6u w=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=FN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=CG}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=DN}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=R1 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l53 lab=DP}
C {devices/lab_pin.sym} 320 430 0 1 {name=l54 lab=VSS}
T {3.9 kohm, cuts sink 1/f} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=R2 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l55 lab=DN}
C {devices/lab_pin.sym} 640 430 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 400 0 0 {name=CCP[7:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 0 {name=l57 lab=CS}
C {devices/lab_pin.sym} 960 430 0 1 {name=l58 lab=OUTP}
T {Cc} 1000 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 400 0 0 {name=CCN[7:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l59 lab=CS}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l60 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=CSP[1:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l61 lab=SPS}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l62 lab=SPO}
T {Cs} 1640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CSN[1:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l63 lab=SNS}
C {devices/lab_pin.sym} 0 630 0 1 {name=l64 lab=SNO}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 600 0 0 {name=M13N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 1 {name=l65 lab=SPO}
C {devices/lab_pin.sym} 300 600 0 0 {name=l66 lab=P1}
C {devices/lab_pin.sym} 340 630 0 1 {name=l67 lab=OUTP}
C {devices/lab_pin.sym} 340 600 0 1 {name=l68 lab=VSS}
T {P1: Cs across Cc} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 600 0 0 {name=M13P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 1 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 620 600 0 0 {name=l70 lab=P1B}
C {devices/lab_pin.sym} 660 570 0 1 {name=l71 lab=SPO}
C {devices/lab_pin.sym} 660 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 600 0 0 {name=M14N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 1 {name=l73 lab=SNO}
C {devices/lab_pin.sym} 940 600 0 0 {name=l74 lab=P1}
C {devices/lab_pin.sym} 980 630 0 1 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 980 600 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 600 0 0 {name=M14P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 1 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l78 lab=P1B}
C {devices/lab_pin.sym} 1300 570 0 1 {name=l79 lab=SNO}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l81 lab=SPS}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 lab=P1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l83 lab=CS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l84 lab=VSS}
T {small, low injection} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l85 lab=SNS}
C {devices/lab_pin.sym} -20 800 0 0 {name=l86 lab=P1}
C {devices/lab_pin.sym} 20 830 0 1 {name=l87 lab=CS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 800 0 0 {name=M17N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 770 0 1 {name=l89 lab=SPO}
C {devices/lab_pin.sym} 300 800 0 0 {name=l90 lab=P2}
C {devices/lab_pin.sym} 340 830 0 1 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 340 800 0 1 {name=l92 lab=VSS}
T {P2: Cs to VCM} 360 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 800 0 0 {name=M17P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 830 0 1 {name=l93 lab=VCM}
C {devices/lab_pin.sym} 620 800 0 0 {name=l94 lab=P2B}
C {devices/lab_pin.sym} 660 770 0 1 {name=l95 lab=SPO}
C {devices/lab_pin.sym} 660 800 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=M18N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 770 0 1 {name=l97 lab=SNO}
C {devices/lab_pin.sym} 940 800 0 0 {name=l98 lab=P2}
C {devices/lab_pin.sym} 980 830 0 1 {name=l99 lab=VCM}
C {devices/lab_pin.sym} 980 800 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 800 0 0 {name=M18P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l101 lab=VCM}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l102 lab=P2B}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l103 lab=SNO}
C {devices/lab_pin.sym} 1300 800 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l105 lab=SPS}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l106 lab=P2}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l107 lab=VBN}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l108 lab=VSS}
T {P2: Cs to VBN} 1640 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l109 lab=SNS}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l110 lab=P2}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l111 lab=VBN}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1000 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 1 {name=l113 lab=CS}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l114 lab=RST}
C {devices/lab_pin.sym} 340 1030 0 1 {name=l115 lab=VBN}
C {devices/lab_pin.sym} 340 1000 0 1 {name=l116 lab=VSS}
T {reset ties CS and CG to VBN} 360 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 970 0 1 {name=l117 lab=CG}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l118 lab=RST}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l119 lab=VBN}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1000 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 1 {name=l121 lab=CS}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l122 lab=RSTB}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l123 lab=CG}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l124 lab=VSS}
T {opens only with RST and RSTB both low (loop-gain testbench)} 1000 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1000 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l125 lab=FP}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l126 lab=VSS}
T {wiring estimate} 1320 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l127 lab=FN}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l129 lab=OUTP}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 1200 0 0 {name=C4 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l131 lab=OUTN}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1200 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l133 lab=CG}
C {devices/lab_pin.sym} 640 1230 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l135 lab=TAIL}
C {devices/lab_pin.sym} 960 1230 0 1 {name=l136 lab=VSS}
