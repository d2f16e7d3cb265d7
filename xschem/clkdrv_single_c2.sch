v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=DVDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {level shifter} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l7 lab=LATCH}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l8 lab=A}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l10 lab=VSS}
T {pulls LATCH down against P1 with 0.3 V overdrive at ss} -60 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=M2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l11 lab=LATCHB}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l12 lab=DVDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l14 lab=A}
T {source-driven by A, sets the flip margin against P2} 240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=P1 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l16 lab=LATCHB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l18 lab=LATCH}
T {weak long PMOS} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=P2 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l20 lab=LATCH}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l22 lab=LATCHB}
T {sets the slow edge, trades delay for flip margin} 240 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MHOLD l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l23 lab=LATCHB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l24 lab=LATCH}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l26 lab=VSS}
T {holds LATCHB low, no static current} 540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MCAP l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l28 lab=LATCH}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l30 lab=VDD}
T {MOS cap to VDD, LATCH rises with VDD at power-up} 540 -355 0 0 0.2 0.2 {}
T {driver, P3 and the stages after it at 12/17 of clkdrv's} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=P3 l=0.45u w=1.06u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l32 lab=LATCHB}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l34 lab=DRIVE}
T {scaled with its load, keeps C1's opening delay} 940 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=N3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l35 lab=DRIVE}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l36 lab=LATCHB}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l38 lab=VSS}
T {kept at full size, scaled it opens 30 ps early at ss} 940 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=P4 l=0.45u w=5.65u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l40 lab=DRIVE}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l42 lab=Y}
T {12/17 of clkdrv} 1240 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 0 {name=N4 l=0.45u w=2.82u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l43 lab=Y}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l44 lab=DRIVE}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l46 lab=VSS}
