v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=SUMP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=SUMN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VCMI}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=DCI}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=DCIB}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=DCR}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=DCRB}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=RST}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=RSTB}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFP[46:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUMP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=OUTP}
T {Cf 47 units, bottom plate on the output} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CFN[46:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l3 lab=SUMN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l4 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CDP[7:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l5 lab=DPS}
C {devices/lab_pin.sym} 640 30 0 1 {name=l6 lab=DPO}
T {Cd 8 units} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CDN[7:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l7 lab=DNS}
C {devices/lab_pin.sym} 960 30 0 1 {name=l8 lab=DNO}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l9 lab=DPS}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l10 lab=DCI}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l11 lab=SUMP}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l12 lab=VSS}
T {DCI, small for low injection} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 lab=DNS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=DCI}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=SUMN}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M3N l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=DPO}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=DCI}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {DCI, narrow: opens before M1, its charge reaches SUMP through Cd} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 200 0 0 {name=M3P l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 1 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 300 200 0 0 {name=l22 lab=DCIB}
C {devices/lab_pin.sym} 340 170 0 1 {name=l23 lab=DPO}
C {devices/lab_pin.sym} 340 200 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 200 0 0 {name=M4N l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l25 lab=DNO}
C {devices/lab_pin.sym} 620 200 0 0 {name=l26 lab=DCI}
C {devices/lab_pin.sym} 660 230 0 1 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} 660 200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 200 0 0 {name=M4P l=0.45u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 230 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 940 200 0 0 {name=l30 lab=DCIB}
C {devices/lab_pin.sym} 980 170 0 1 {name=l31 lab=DNO}
C {devices/lab_pin.sym} 980 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 0 1 {name=l33 lab=DPS}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l34 lab=DCR}
C {devices/lab_pin.sym} 1300 230 0 1 {name=l35 lab=VCMI}
C {devices/lab_pin.sym} 1300 200 0 1 {name=l36 lab=VSS}
T {DCR} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l37 lab=DNS}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l38 lab=DCR}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l39 lab=VCMI}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M7N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l41 lab=DPO}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=DCR}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=VCM}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
T {DCR} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 400 0 0 {name=M7P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 1 {name=l45 lab=VCM}
C {devices/lab_pin.sym} 300 400 0 0 {name=l46 lab=DCRB}
C {devices/lab_pin.sym} 340 370 0 1 {name=l47 lab=DPO}
C {devices/lab_pin.sym} 340 400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 400 0 0 {name=M8N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 370 0 1 {name=l49 lab=DNO}
C {devices/lab_pin.sym} 620 400 0 0 {name=l50 lab=DCR}
C {devices/lab_pin.sym} 660 430 0 1 {name=l51 lab=VCM}
C {devices/lab_pin.sym} 660 400 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 400 0 0 {name=M8P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 1 {name=l53 lab=VCM}
C {devices/lab_pin.sym} 940 400 0 0 {name=l54 lab=DCRB}
C {devices/lab_pin.sym} 980 370 0 1 {name=l55 lab=DNO}
C {devices/lab_pin.sym} 980 400 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 0 1 {name=l57 lab=SUMP}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l58 lab=RST}
C {devices/lab_pin.sym} 1300 430 0 1 {name=l59 lab=VCMI}
C {devices/lab_pin.sym} 1300 400 0 1 {name=l60 lab=VSS}
T {RST} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l61 lab=SUMN}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l62 lab=RST}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l63 lab=VCMI}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M11N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l65 lab=OUTP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=RST}
C {devices/lab_pin.sym} 20 630 0 1 {name=l67 lab=VCM}
C {devices/lab_pin.sym} 20 600 0 1 {name=l68 lab=VSS}
T {RST} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 600 0 0 {name=M11P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 1 {name=l69 lab=VCM}
C {devices/lab_pin.sym} 300 600 0 0 {name=l70 lab=RSTB}
C {devices/lab_pin.sym} 340 570 0 1 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 340 600 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 600 0 0 {name=M12N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 570 0 1 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 620 600 0 0 {name=l74 lab=RST}
C {devices/lab_pin.sym} 660 630 0 1 {name=l75 lab=VCM}
C {devices/lab_pin.sym} 660 600 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 600 0 0 {name=M12P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 1 {name=l77 lab=VCM}
C {devices/lab_pin.sym} 940 600 0 0 {name=l78 lab=RSTB}
C {devices/lab_pin.sym} 980 570 0 1 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 980 600 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1280 600 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l81 lab=SUMP}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l82 lab=VSS}
T {wiring estimate} 1320 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l83 lab=SUMN}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C3 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 0 830 0 1 {name=l86 lab=VSS}
T {wiring and plates} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 800 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l87 lab=OUTN}
C {devices/lab_pin.sym} 320 830 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C5 model=cparasitic C=32f spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l89 lab=SUMP}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l90 lab=OUTP}
T {plate to plate, 0.68 fF a unit as the drawn mixer_core extracts} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1000 0 0 {name=C6 model=cparasitic C=32f spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 0 {name=l91 lab=SUMN}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l92 lab=OUTN}
C {sg13g2_pr/cap_cpara.sym} 640 1000 0 0 {name=C7 model=cparasitic C=5.4f spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 0 {name=l93 lab=DPS}
C {devices/lab_pin.sym} 640 1030 0 1 {name=l94 lab=DPO}
C {sg13g2_pr/cap_cpara.sym} 960 1000 0 0 {name=C8 model=cparasitic C=5.4f spiceprefix=X}
C {devices/lab_pin.sym} 960 970 0 0 {name=l95 lab=DNS}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l96 lab=DNO}
