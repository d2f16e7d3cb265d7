v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=VBPC}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBNC}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VCM}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VCMI}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=6u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IREF diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=M2 l=6u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
T {VBP branch 10 uA} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 0 0 0 {name=M3 l=4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 1 {name=l9 lab=PB2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VDD}
T {wide-swing diode} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=M4 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VBPC}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l15 lab=PB2}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M5 l=6u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l17 lab=VBPC}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSS}
T {VBPC branch 10 uA} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M6 l=1.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=VBPC}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l23 lab=VBPC}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDD}
T {load Vsd 0.5 V} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M7 l=4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=PB3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {VBN branch 10 uA, replica of the sinks} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=M8 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l29 lab=VBN}
C {devices/lab_pin.sym} 300 200 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 340 170 0 1 {name=l31 lab=PB3}
C {devices/lab_pin.sym} 340 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=M9 l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l33 lab=VBN}
C {devices/lab_pin.sym} 620 200 0 0 {name=l34 lab=VBNC}
C {devices/lab_pin.sym} 660 230 0 1 {name=l35 lab=NB3}
C {devices/lab_pin.sym} 660 200 0 1 {name=l36 lab=VSS}
T {wide-swing diode} 680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 200 0 0 {name=M10 l=6u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l37 lab=NB3}
C {devices/lab_pin.sym} 940 200 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 980 230 0 1 {name=l39 lab=RB0}
C {devices/lab_pin.sym} 980 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 200 0 0 {name=M11 l=4u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l41 lab=PB4}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l44 lab=VDD}
T {VBNC branch 10 uA} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 200 0 0 {name=M12 l=1u w=5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l45 lab=VBNC}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l46 lab=VBPC}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l47 lab=PB4}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M13 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=VBNC}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=VBNC}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {fold node 0.6 V} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 320 400 0 0 {name=R1 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 320 430 0 1 {name=l54 lab=RA1}
T {divider, 3:1:2 units} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 640 400 0 0 {name=R2 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 370 0 0 {name=l55 lab=RA1}
C {devices/lab_pin.sym} 640 430 0 1 {name=l56 lab=RA2}
C {sg13g2_pr/rhigh.sym} 960 400 0 0 {name=R3 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 370 0 0 {name=l57 lab=RA2}
C {devices/lab_pin.sym} 960 430 0 1 {name=l58 lab=VCM}
C {sg13g2_pr/rhigh.sym} 1280 400 0 0 {name=R4 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l59 lab=VCM}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l60 lab=VCMI}
C {sg13g2_pr/rhigh.sym} 1600 400 0 0 {name=R5 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l61 lab=VCMI}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l62 lab=RC1}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R6 w=1e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l63 lab=RC1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=C1[15:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l65 lab=VCM}
C {devices/lab_pin.sym} 320 630 0 1 {name=l66 lab=VSS}
T {VCM decoupling} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=C2[15:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l67 lab=VCMI}
C {devices/lab_pin.sym} 640 630 0 1 {name=l68 lab=VSS}
T {VCMI decoupling} 680 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 600 0 0 {name=R7 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 570 0 0 {name=l69 lab=RB0}
C {devices/lab_pin.sym} 960 630 0 1 {name=l70 lab=RB1}
T {sink degeneration times six} 1000 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 600 0 0 {name=R8 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l71 lab=RB1}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l72 lab=RB2}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R9 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l73 lab=RB2}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l74 lab=RB3}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R10 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l75 lab=RB3}
C {devices/lab_pin.sym} 0 830 0 1 {name=l76 lab=RB4}
C {sg13g2_pr/rppd.sym} 320 800 0 0 {name=R11 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l77 lab=RB4}
C {devices/lab_pin.sym} 320 830 0 1 {name=l78 lab=RB5}
C {sg13g2_pr/rppd.sym} 640 800 0 0 {name=R12 w=1e-6 l=15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 770 0 0 {name=l79 lab=RB5}
C {devices/lab_pin.sym} 640 830 0 1 {name=l80 lab=VSS}
