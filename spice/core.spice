* fraying-map core: stage A and stage B closed into a loop, bias and phase generator

.subckt core avdd avss ibias clk pd hold hold_b seed dec_a dec_b

xbias avdd avss ibias pdx pdxb vbp vbn vcm_in vcm_out bias

xphase avdd avss clk pd hold hold_b seed pdx pdxb ph1 ph1b ph2 ph2b
+ smp_a smpb_a smpe_a amp_a ampb_a str_a sht_a shtb_a sd_a sdb_a
+ smp_b smpb_b smpe_b amp_b ampb_b str_b sht_b shtb_b ini inib phasegen

* A samples B on ph1 and amplifies on ph2; its CMFB refreshes from the outputs while it samples.
* The CMFB precharge input stays off: held through the hold cycles it let the output common mode rail,
* and the seed cycle was lost while it recovered. The refresh runs through the hold cycles instead.
xsa avdd avss outp_b outn_b outp_a outn_a vbp vbn vcm_in vcm_out
+ smp_a smpb_a smpe_a amp_a ampb_a str_a sht_a shtb_a avss avdd ph2 ph2b ph1 ph1b sd_a sdb_a dec_a stage

* B is never seeded
xsb avdd avss outp_a outn_a outp_b outn_b vbp vbn vcm_in vcm_out
+ smp_b smpb_b smpe_b amp_b ampb_b str_b sht_b shtb_b avss avdd ph1 ph1b ph2 ph2b avss avdd dec_b stage

* WIRE LOADS (estimated)
* bias lines run about 200 um to both stages
cwbp vbp avss 20f
cwbn vbn avss 20f
cwci vcm_in avss 20f
cwco vcm_out avss 20f

.ends core
