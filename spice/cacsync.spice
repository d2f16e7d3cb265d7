* cacsync: quadrature synchronous detector, two channels with bias and clock drivers

.include cacsync_channel.spice
.include cacsync_clocks.spice

.subckt cacsync INP INN IREF PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 PH16 PH17 PH18 PH19 PH20
+ OUTIP OUTIN OUTQP OUTQN VCM VDD DVDD VSS
xbias IREF VBP VBPC VBNC VBN VCM VCMI VDD VSS bias

xclk PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11 PH12 PH13 PH14 PH15 PH16 PH17 PH18 PH19 PH20
+ SI1P SI1PB SI1N SI1NB TI1 DI1 SI2P SI2PB SI2N SI2NB TI2 DI2
+ SQ1P SQ1PB SQ1N SQ1NB TQ1 DQ1 SQ2P SQ2PB SQ2N SQ2NB TQ2 DQ2
+ B1 B1B B2 B2B DCI DCIB DCR DCRB RST RSTB DVDD VDD VSS cacsync_clocks

xchi INP INN VCM VCMI OUTIP OUTIN VBP VBPC VBNC VBN
+ SI1P SI1PB SI1N SI1NB TI1 DI1 B1 B1B SI2P SI2PB SI2N SI2NB TI2 DI2 B2 B2B
+ DCI DCIB DCR DCRB RST RSTB VDD VSS cacsync_channel
xchq INP INN VCM VCMI OUTQP OUTQN VBP VBPC VBNC VBN
+ SQ1P SQ1PB SQ1N SQ1NB TQ1 DQ1 B1 B1B SQ2P SQ2PB SQ2N SQ2NB TQ2 DQ2 B2 B2B
+ DCI DCIB DCR DCRB RST RSTB VDD VSS cacsync_channel

* routing from the drivers to the channels, about 300 um of Metal2 a line
xwb1 B1 VSS cparasitic c=40f
xwb1b B1B VSS cparasitic c=40f
xwb2 B2 VSS cparasitic c=40f
xwb2b B2B VSS cparasitic c=40f
xwti1 TI1 VSS cparasitic c=25f
xwti2 TI2 VSS cparasitic c=25f
xwtq1 TQ1 VSS cparasitic c=25f
xwtq2 TQ2 VSS cparasitic c=25f
xwdci DCI VSS cparasitic c=40f
xwdcib DCIB VSS cparasitic c=40f
xwdcr DCR VSS cparasitic c=40f
xwdcrb DCRB VSS cparasitic c=40f

* bias lines run to both OTAs
xwvbp VBP VSS cparasitic c=30f
xwvbpc VBPC VSS cparasitic c=30f
xwvbnc VBNC VSS cparasitic c=30f
xwvbn VBN VSS cparasitic c=30f
xwvcmi VCMI VSS cparasitic c=60f
.ends cacsync
