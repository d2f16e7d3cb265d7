* cacsync_clocks: level shifter and driver for each sequencer line

* The T and D lines reach NMOS switches only, so their drivers have no complement.
* The C2 lines, B2 among them, get the drivers scaled to the C2 switches.

.subckt cacsync_clocks PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 PH16 PH17 PH18 PH19 PH20
+ SI1P SI1PB SI1N SI1NB TI1 DI1 SI2P SI2PB SI2N SI2NB TI2 DI2
+ SQ1P SQ1PB SQ1N SQ1NB TQ1 DQ1 SQ2P SQ2PB SQ2N SQ2NB TQ2 DQ2
+ B1 B1B B2 B2B DCI DCIB DCR DCRB RST RSTB DVDD VDD VSS

* channel I
xdrv0 PH0 SI1P SI1PB DVDD VDD VSS clkdrv
xdrv1 PH1 SI1N SI1NB DVDD VDD VSS clkdrv
xdrv2 PH2 TI1 DVDD VDD VSS clkdrv_single
xdrv3 PH3 DI1 DVDD VDD VSS clkdrv_single
xdrv4 PH4 SI2P SI2PB DVDD VDD VSS clkdrv_c2
xdrv5 PH5 SI2N SI2NB DVDD VDD VSS clkdrv_c2
xdrv6 PH6 TI2 DVDD VDD VSS clkdrv_single_c2
xdrv7 PH7 DI2 DVDD VDD VSS clkdrv_single_c2

* channel Q
xdrv8 PH8 SQ1P SQ1PB DVDD VDD VSS clkdrv
xdrv9 PH9 SQ1N SQ1NB DVDD VDD VSS clkdrv
xdrv10 PH10 TQ1 DVDD VDD VSS clkdrv_single
xdrv11 PH11 DQ1 DVDD VDD VSS clkdrv_single
xdrv12 PH12 SQ2P SQ2PB DVDD VDD VSS clkdrv_c2
xdrv13 PH13 SQ2N SQ2NB DVDD VDD VSS clkdrv_c2
xdrv14 PH14 TQ2 DVDD VDD VSS clkdrv_single_c2
xdrv15 PH15 DQ2 DVDD VDD VSS clkdrv_single_c2

* shared bottom-plate, damping and reset lines
xdrv16 PH16 B1 B1B DVDD VDD VSS clkdrv
xdrv17 PH17 B2 B2B DVDD VDD VSS clkdrv_c2
xdrv18 PH18 DCI DCIB DVDD VDD VSS clkdrv
xdrv19 PH19 DCR DCRB DVDD VDD VSS clkdrv
xdrv20 PH20 RST RSTB DVDD VDD VSS clkdrv
.ends cacsync_clocks
