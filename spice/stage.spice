* fraying-map stage: OTA, MDAC and comparator, one cell for stage A and stage B

.subckt stage avdd avss inp inn outp outn vbp vbn vcm_in vcm_out
+ smp smpb smpe amp ampb str sht shtb ini inib cm1 cm1b cm2 cm2b sd sdb dec

* the capacitor whose top plate is on sump closes back to the OTA's outn, so outp carries +k*x
xmdac avdd avss inp inn sump sumn outp outn vcm_in smp smpb smpe amp ampb dp dn sd sdb mdac
xota avdd avss sump sumn outn outp vbp vbn vcm_out cm1 cm1b cm2 cm2b sht shtb ini inib ota
xcmp avdd avss inp inn str dp dn dec comparator

* WIRE LOADS (estimated)
* summing nodes: 26 unit top plates in a common-centroid array, about 40 um of Metal2 each
cwsp sump avss 5f
cwsn sumn avss 5f
* OTA outputs: across the stage to the neighbour's bottom-plate switches, about 120 um each
cwop outp avss 15f
cwon outn avss 15f
* comparator inputs: from the stage edge to the input pair, about 40 um each
cwip inp avss 5f
cwin inn avss 5f
* DAC decisions from the comparator to the switch logic
cwdp dp avss 2f
cwdn dn avss 2f

.ends stage
