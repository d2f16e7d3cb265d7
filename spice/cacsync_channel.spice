* cacsync_channel: mixer, damped integrator and OTA of one channel

.subckt cacsync_channel INP INN VCM VCMI OUTP OUTN VBP VBPC VBNC VBN
+ SP1 SP1B SN1 SN1B T1 D1 B1 B1B SP2 SP2B SN2 SN2B T2 D2 B2 B2B
+ DCI DCIB DCR DCRB RST RSTB VDD VSS
xmix INP INN VCM VCMI SUMP SUMN SP1 SP1B SN1 SN1B T1 D1 B1 B1B SP2 SP2B SN2 SN2B T2 D2 B2 B2B VDD VSS mixer_core

* summing-node route from the drawn mixer to the integrator and OTA
XCWSUMP SUMP VSS cparasitic C=20f
XCWSUMN SUMN VSS cparasitic C=20f
xint SUMP SUMN OUTP OUTN VCM VCMI DCI DCIB DCR DCRB RST RSTB VDD VSS integrator

* CMFB samples while Cd is in and refreshes while Cd is reset
xota SUMP SUMN OUTP OUTN VCM VBP VBPC VBNC VBN DCI DCIB DCR DCRB RST RSTB VDD VSS ota
.ends cacsync_channel
