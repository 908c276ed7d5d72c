* fraying-map stage: OTA, MDAC and comparator, one cell for stage A and stage B

.subckt stage avdd avss inp inn outp outn vbp vbn vcm_in vcm_out
+ smp smpb smpe amp ampb str sht shtb ini inib cm1 cm1b cm2 cm2b sd sdb dec

* the capacitor whose top plate is on sump closes back to the OTA's outn, so outp carries +k*x
xmdac avdd avss inp inn sump sumn outp outn vcm_in smp smpb smpe amp ampb dp dn sd sdb mdac
xota avdd avss sump sumn outn outp vbp vbn vcm_out cm1 cm1b cm2 cm2b sht shtb ini inib ota
xcmp avdd avss inp inn str dp dn dec comparator

.ends stage
