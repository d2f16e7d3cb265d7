v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=VCM}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=VCMI}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=SUMP}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=SUMN}
C {devices/ipin.sym} -400 -360 0 0 {name=p7 lab=SP1}
C {devices/ipin.sym} -400 -320 0 0 {name=p8 lab=SP1B}
C {devices/ipin.sym} -400 -280 0 0 {name=p9 lab=SN1}
C {devices/ipin.sym} -400 -240 0 0 {name=p10 lab=SN1B}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=T1}
C {devices/ipin.sym} -400 -160 0 0 {name=p12 lab=D1}
C {devices/ipin.sym} -400 -120 0 0 {name=p13 lab=B1}
C {devices/ipin.sym} -400 -80 0 0 {name=p14 lab=B1B}
C {devices/ipin.sym} -400 -40 0 0 {name=p15 lab=SP2}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=SP2B}
C {devices/ipin.sym} -400 40 0 0 {name=p17 lab=SN2}
C {devices/ipin.sym} -400 80 0 0 {name=p18 lab=SN2B}
C {devices/ipin.sym} -400 120 0 0 {name=p19 lab=T2}
C {devices/ipin.sym} -400 160 0 0 {name=p20 lab=D2}
C {devices/ipin.sym} -400 200 0 0 {name=p21 lab=B2}
C {devices/ipin.sym} -400 240 0 0 {name=p22 lab=B2B}
C {devices/iopin.sym} -400 280 0 0 {name=p23 lab=VDD}
C {devices/iopin.sym} -400 320 0 0 {name=p24 lab=VSS}
T {mixer_core: two banks per side, bottom-plate sampling} -400 -700 0 0 0.2 0.2 {}
T {bank C1, P side, 17 units} 340 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=MSN1PS l=0.45u w=0.6u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l25 lab=INP}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l26 lab=SP1}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l28 lab=BOTTOM1P}
T {input TG, 450 ohm worst at ss 3.0 V} 340 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MSP1PS l=0.45u w=1.5u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l29 lab=INP}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l30 lab=SP1B}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l32 lab=BOTTOM1P}
T {wide PMOS carries VCM+0.5 V} 540 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -450 0 0 {name=MSN1PC l=0.45u w=0.6u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l33 lab=INN}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l34 lab=SN1}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l36 lab=BOTTOM1P}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -450 0 0 {name=MSP1PC l=0.45u w=1.5u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l37 lab=INN}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l38 lab=SN1B}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l40 lab=BOTTOM1P}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MT1P l=0.45u w=0.4u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l41 lab=TOP1P}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l42 lab=T1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l44 lab=VCMI}
T {opens first, 340 ohm, 12 mV common-mode step} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MD1P l=0.45u w=0.4u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l45 lab=TOP1P}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l46 lab=D1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l48 lab=SUMP}
T {dump, sub-ns RC against the OTA} 540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -150 0 0 {name=MBN1P l=0.45u w=0.4u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l49 lab=BOTTOM1P}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l50 lab=B1}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l52 lab=VCM}
T {bottom plates to VCM, 510 ohm at ss} 340 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MBP1P l=0.45u w=1.0u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l53 lab=BOTTOM1P}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l54 lab=B1B}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l56 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 400 50 0 0 {name=C1P[16:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 20 0 1 {name=l57 lab=TOP1P}
C {devices/lab_pin.sym} 400 80 0 1 {name=l58 lab=BOTTOM1P}
T {PLUS (top) on VCMI and SUM, MINUS (bottom) driven so its substrate load stays off the summing node} 340 95 0 0 0.2 0.2 {}
T {bank C1, N side, 17 units} 1340 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -600 0 0 {name=MSN1NS l=0.45u w=0.6u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l63 lab=INN}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l64 lab=SP1}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l66 lab=BOTTOM1N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -600 0 0 {name=MSP1NS l=0.45u w=1.5u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l67 lab=INN}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l68 lab=SP1B}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l70 lab=BOTTOM1N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -450 0 0 {name=MSN1NC l=0.45u w=0.6u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l71 lab=INP}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l72 lab=SN1}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l74 lab=BOTTOM1N}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -450 0 0 {name=MSP1NC l=0.45u w=1.5u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -480 0 1 {name=l75 lab=INP}
C {devices/lab_pin.sym} 1580 -450 0 0 {name=l76 lab=SN1B}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1620 -420 0 1 {name=l78 lab=BOTTOM1N}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MT1N l=0.45u w=0.4u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l79 lab=TOP1N}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l80 lab=T1}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l82 lab=VCMI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=MD1N l=0.45u w=0.4u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l83 lab=TOP1N}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l84 lab=D1}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l86 lab=SUMN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -150 0 0 {name=MBN1N l=0.45u w=0.4u ng=1 m=17 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l87 lab=BOTTOM1N}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l88 lab=B1}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l90 lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -150 0 0 {name=MBP1N l=0.45u w=1.0u ng=1 m=17 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=l91 lab=BOTTOM1N}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l92 lab=B1B}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l94 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1400 50 0 0 {name=C1N[16:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 20 0 1 {name=l95 lab=TOP1N}
C {devices/lab_pin.sym} 1400 80 0 1 {name=l96 lab=BOTTOM1N}
T {bank C2, P side, 12 units} 2340 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -600 0 0 {name=MSN2PS l=0.45u w=0.6u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l101 lab=INP}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l102 lab=SP2}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l104 lab=BOTTOM2P}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=MSP2PS l=0.45u w=1.5u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -630 0 1 {name=l105 lab=INP}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l106 lab=SP2B}
C {devices/lab_pin.sym} 2620 -600 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 2620 -570 0 1 {name=l108 lab=BOTTOM2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -450 0 0 {name=MSN2PC l=0.45u w=0.6u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -480 0 1 {name=l109 lab=INN}
C {devices/lab_pin.sym} 2380 -450 0 0 {name=l110 lab=SN2}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l112 lab=BOTTOM2P}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -450 0 0 {name=MSP2PC l=0.45u w=1.5u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -480 0 1 {name=l113 lab=INN}
C {devices/lab_pin.sym} 2580 -450 0 0 {name=l114 lab=SN2B}
C {devices/lab_pin.sym} 2620 -450 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=l116 lab=BOTTOM2P}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=MT2P l=0.45u w=0.4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l117 lab=TOP2P}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l118 lab=T2}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l120 lab=VCMI}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=MD2P l=0.45u w=0.4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=l121 lab=TOP2P}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l122 lab=D2}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l124 lab=SUMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -150 0 0 {name=MBN2P l=0.45u w=0.4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l125 lab=BOTTOM2P}
C {devices/lab_pin.sym} 2380 -150 0 0 {name=l126 lab=B2}
C {devices/lab_pin.sym} 2420 -150 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2420 -120 0 1 {name=l128 lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -150 0 0 {name=MBP2P l=0.45u w=1.0u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=l129 lab=BOTTOM2P}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l130 lab=B2B}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=l132 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 2400 50 0 0 {name=C2P[11:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 20 0 1 {name=l133 lab=TOP2P}
C {devices/lab_pin.sym} 2400 80 0 1 {name=l134 lab=BOTTOM2P}
T {bank C2, N side, 12 units} 3340 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -600 0 0 {name=MSN2NS l=0.45u w=0.6u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=l139 lab=INN}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l140 lab=SP2}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=l142 lab=BOTTOM2N}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -600 0 0 {name=MSP2NS l=0.45u w=1.5u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -630 0 1 {name=l143 lab=INN}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l144 lab=SP2B}
C {devices/lab_pin.sym} 3620 -600 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3620 -570 0 1 {name=l146 lab=BOTTOM2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -450 0 0 {name=MSN2NC l=0.45u w=0.6u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -480 0 1 {name=l147 lab=INP}
C {devices/lab_pin.sym} 3380 -450 0 0 {name=l148 lab=SN2}
C {devices/lab_pin.sym} 3420 -450 0 1 {name=l149 lab=VSS}
C {devices/lab_pin.sym} 3420 -420 0 1 {name=l150 lab=BOTTOM2N}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -450 0 0 {name=MSP2NC l=0.45u w=1.5u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -480 0 1 {name=l151 lab=INP}
C {devices/lab_pin.sym} 3580 -450 0 0 {name=l152 lab=SN2B}
C {devices/lab_pin.sym} 3620 -450 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 3620 -420 0 1 {name=l154 lab=BOTTOM2N}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -300 0 0 {name=MT2N l=0.45u w=0.4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l155 lab=TOP2N}
C {devices/lab_pin.sym} 3380 -300 0 0 {name=l156 lab=T2}
C {devices/lab_pin.sym} 3420 -300 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l158 lab=VCMI}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -300 0 0 {name=MD2N l=0.45u w=0.4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l159 lab=TOP2N}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l160 lab=D2}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l162 lab=SUMN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -150 0 0 {name=MBN2N l=0.45u w=0.4u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -180 0 1 {name=l163 lab=BOTTOM2N}
C {devices/lab_pin.sym} 3380 -150 0 0 {name=l164 lab=B2}
C {devices/lab_pin.sym} 3420 -150 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 3420 -120 0 1 {name=l166 lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -150 0 0 {name=MBP2N l=0.45u w=1.0u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -180 0 1 {name=l167 lab=BOTTOM2N}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l168 lab=B2B}
C {devices/lab_pin.sym} 3620 -150 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 3620 -120 0 1 {name=l170 lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 3400 50 0 0 {name=C2N[11:0] model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 20 0 1 {name=l171 lab=TOP2N}
C {devices/lab_pin.sym} 3400 80 0 1 {name=l172 lab=BOTTOM2N}
T {bank C2 takes m=12 of the C1 unit switches, same RC as C1} 400 420 0 0 0.2 0.2 {}
