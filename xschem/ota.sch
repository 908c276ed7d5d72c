v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vcm_out}
C {ipin.sym} -400 360 0 0 {name=p10 lab=cm1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=cm1b}
C {ipin.sym} -400 440 0 0 {name=p12 lab=cm2}
C {ipin.sym} -400 480 0 0 {name=p13 lab=cm2b}
C {ipin.sym} -400 520 0 0 {name=p14 lab=sht}
C {ipin.sym} -400 560 0 0 {name=p15 lab=shtb}
C {ipin.sym} -400 600 0 0 {name=p16 lab=ini}
C {ipin.sym} -400 640 0 0 {name=p17 lab=inib}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=2u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.44p ad=1.14p ps=10.88u pd=8.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avdd}
T {tail 3 uA, 6 vbp units} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 150 0 0 {name=M1 l=0.75u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 120 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 180 0 0 {name=l6 sig_type=std_logic lab=xp}
C {lab_pin.sym} -120 150 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 150 0 0 {name=l8 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M2 l=0.75u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 120 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 180 0 0 {name=l10 sig_type=std_logic lab=xn}
C {lab_pin.sym} 80 150 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 150 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {W/L 32 for gm at 2 uA, 18 um2 for offset} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=M3 l=4u w=1.74u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.5916p ad=0.3306p ps=4.84u pd=2.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 270 0 0 {name=l13 sig_type=std_logic lab=xp}
C {lab_pin.sym} -80 330 0 0 {name=l14 sig_type=std_logic lab=avss}
C {lab_pin.sym} -120 300 0 0 {name=l15 sig_type=std_logic lab=ldg}
C {lab_pin.sym} -80 300 0 0 {name=l16 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=M4 l=4u w=1.74u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.5916p ad=0.3306p ps=4.84u pd=2.5u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 270 0 0 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} 120 330 0 0 {name=l18 sig_type=std_logic lab=avss}
C {lab_pin.sym} 80 300 0 0 {name=l19 sig_type=std_logic lab=ldg}
C {lab_pin.sym} 120 300 0 0 {name=l20 sig_type=std_logic lab=avss}
T {loads 1.5 uA, 3:1 mirror of M9 with M10's unit current off it} 160 280 0 0 0.2 0.2 {}
T {L=4u, W/L 1/2: their offset share goes as 1/L in strong inversion; longer slows the CM loop} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M11 l=2u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 -30 0 0 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 520 30 0 0 {name=l22 sig_type=std_logic lab=ldg}
C {lab_pin.sym} 480 0 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 0 0 0 {name=l24 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M9 l=4u w=0.58u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.197p ad=0.197p ps=1.84u pd=1.84u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 270 0 0 {name=l25 sig_type=std_logic lab=ldg}
C {lab_pin.sym} 440 330 0 0 {name=l26 sig_type=std_logic lab=avss}
C {lab_pin.sym} 400 300 0 0 {name=l27 sig_type=std_logic lab=ldg}
C {lab_pin.sym} 440 300 0 0 {name=l28 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=ldg}
C {lab_pin.sym} 620 330 0 0 {name=l30 sig_type=std_logic lab=avss}
C {lab_pin.sym} 580 300 0 0 {name=l31 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=avss}
T {M10 one vbn unit, so ctl rests at vbn} 660 260 0 0 0.2 0.2 {}
T {The path from the load gates to the outputs is non-inverting for CM.} 660 290 0 0 0.2 0.2 {}
T {M10 inverts once more, so the sense caps close a negative loop.} 660 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M7 l=2u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.48p ad=1.48p ps=10.96u pd=10.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 920 30 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 0 0 0 {name=l36 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M8 l=2u w=7u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.48p ad=1.48p ps=10.96u pd=10.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -30 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1120 30 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 0 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1120 0 0 0 {name=l40 sig_type=std_logic lab=avdd}
T {3.5 uA each, 7 vbp units} 1160 -40 0 0 0.2 0.2 {}
T {More than the tail, so the rising output keeps up with the first stage's slew.} 1160 -20 0 0 0.2 0.2 {}
T {With 3 uA against a 4 uA tail, xp fell to the rail at slow and the residue overshot by 0.1 V.} 1160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 270 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 920 330 0 0 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 880 300 0 0 {name=l43 sig_type=std_logic lab=xp}
C {lab_pin.sym} 920 300 0 0 {name=l44 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 270 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 330 0 0 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1080 300 0 0 {name=l47 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1120 300 0 0 {name=l48 sig_type=std_logic lab=avss}
T {W=2u holds xp/xn above the load Vdsat at fast} 1160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R1 w=0.5u l=60u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l49 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1400 30 0 0 {name=l50 sig_type=std_logic lab=zp}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5u l=60u model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l51 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1600 30 0 0 {name=l52 sig_type=std_logic lab=zn}
T {zero resistor near 2/gm of M5} 1660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l53 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1400 230 0 0 {name=l54 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l55 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1600 230 0 0 {name=l56 sig_type=std_logic lab=outn}
T {Cc 0.49 pF} 1660 180 0 0 0.2 0.2 {}
T {At the start of amplify the DAC step on Cs1 reaches the outputs through Cf before the OTA answers,} 1660 220 0 0 0.2 0.2 {}
T {so they first jump by about a fifth of the step, either way. They then slew on the tail} 1660 240 0 0 0.2 0.2 {}
T {current into Cc and overshoot a little before settling. The kick and the overshoot} 1660 260 0 0 0.2 0.2 {}
T {are part of the residue peak that the swing margin holds.} 1660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CM1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l57 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 630 0 0 {name=l58 sig_type=std_logic lab=ctl}
C {sg13g2_pr/cap_cmim.sym} 80 600 0 0 {name=CM2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 80 570 0 0 {name=l59 sig_type=std_logic lab=ap}
C {lab_pin.sym} 80 630 0 0 {name=l60 sig_type=std_logic lab=ctl}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=CRP model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l61 sig_type=std_logic lab=rp}
C {lab_pin.sym} 300 630 0 0 {name=l62 sig_type=std_logic lab=qp}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CN1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l63 sig_type=std_logic lab=an}
C {lab_pin.sym} 600 630 0 0 {name=l64 sig_type=std_logic lab=ctl}
C {sg13g2_pr/cap_cmim.sym} 680 600 0 0 {name=CN2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l65 sig_type=std_logic lab=an}
C {lab_pin.sym} 680 630 0 0 {name=l66 sig_type=std_logic lab=ctl}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CRN model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l67 sig_type=std_logic lab=rn}
C {lab_pin.sym} 900 630 0 0 {name=l68 sig_type=std_logic lab=qn}
T {sense 2 units a side, refresh 1 unit} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=CT1 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l69 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1000 630 0 0 {name=l70 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1080 600 0 0 {name=CT2 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 570 0 0 {name=l71 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1080 630 0 0 {name=l72 sig_type=std_logic lab=avss}
T {divider on ctl for CM phase margin} 1000 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Sp1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 770 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 830 0 0 {name=l74 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 800 0 0 {name=l75 sig_type=std_logic lab=inib}
C {lab_pin.sym} 20 800 0 0 {name=l76 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 800 0 0 {name=Sp1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 770 0 0 {name=l77 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 830 0 0 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 140 800 0 0 {name=l79 sig_type=std_logic lab=ini}
C {lab_pin.sym} 180 800 0 0 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Sp2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 770 0 0 {name=l81 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 830 0 0 {name=l82 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 380 800 0 0 {name=l83 sig_type=std_logic lab=ini}
C {lab_pin.sym} 420 800 0 0 {name=l84 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 800 0 0 {name=Sp2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 770 0 0 {name=l85 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 580 830 0 0 {name=l86 sig_type=std_logic lab=ap}
C {lab_pin.sym} 540 800 0 0 {name=l87 sig_type=std_logic lab=inib}
C {lab_pin.sym} 580 800 0 0 {name=l88 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Sp3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 770 0 0 {name=l89 sig_type=std_logic lab=rp}
C {lab_pin.sym} 820 830 0 0 {name=l90 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 780 800 0 0 {name=l91 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 820 800 0 0 {name=l92 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 800 0 0 {name=Sp3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 770 0 0 {name=l93 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 980 830 0 0 {name=l94 sig_type=std_logic lab=rp}
C {lab_pin.sym} 940 800 0 0 {name=l95 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 980 800 0 0 {name=l96 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=Sp4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 770 0 0 {name=l97 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1220 830 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 800 0 0 {name=l99 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1220 800 0 0 {name=l100 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 800 0 0 {name=Sp4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 770 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 830 0 0 {name=l102 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1340 800 0 0 {name=l103 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 1380 800 0 0 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Sp5n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 770 0 0 {name=l105 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1620 830 0 0 {name=l106 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1580 800 0 0 {name=l107 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1620 800 0 0 {name=l108 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 800 0 0 {name=Sp5p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 770 0 0 {name=l109 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1780 830 0 0 {name=l110 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1740 800 0 0 {name=l111 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 1780 800 0 0 {name=l112 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=Sp6n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 770 0 0 {name=l113 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2020 830 0 0 {name=l114 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1980 800 0 0 {name=l115 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2020 800 0 0 {name=l116 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 800 0 0 {name=Sp6p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 770 0 0 {name=l117 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 2180 830 0 0 {name=l118 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2140 800 0 0 {name=l119 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 2180 800 0 0 {name=l120 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=Sn1n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 970 0 0 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1030 0 0 {name=l122 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 1000 0 0 {name=l123 sig_type=std_logic lab=inib}
C {lab_pin.sym} 20 1000 0 0 {name=l124 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1000 0 0 {name=Sn1p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 970 0 0 {name=l125 sig_type=std_logic lab=an}
C {lab_pin.sym} 180 1030 0 0 {name=l126 sig_type=std_logic lab=outn}
C {lab_pin.sym} 140 1000 0 0 {name=l127 sig_type=std_logic lab=ini}
C {lab_pin.sym} 180 1000 0 0 {name=l128 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=Sn2n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 970 0 0 {name=l129 sig_type=std_logic lab=an}
C {lab_pin.sym} 420 1030 0 0 {name=l130 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 380 1000 0 0 {name=l131 sig_type=std_logic lab=ini}
C {lab_pin.sym} 420 1000 0 0 {name=l132 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1000 0 0 {name=Sn2p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 970 0 0 {name=l133 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 580 1030 0 0 {name=l134 sig_type=std_logic lab=an}
C {lab_pin.sym} 540 1000 0 0 {name=l135 sig_type=std_logic lab=inib}
C {lab_pin.sym} 580 1000 0 0 {name=l136 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=Sn3n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 970 0 0 {name=l137 sig_type=std_logic lab=rn}
C {lab_pin.sym} 820 1030 0 0 {name=l138 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 780 1000 0 0 {name=l139 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 820 1000 0 0 {name=l140 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1000 0 0 {name=Sn3p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 970 0 0 {name=l141 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 980 1030 0 0 {name=l142 sig_type=std_logic lab=rn}
C {lab_pin.sym} 940 1000 0 0 {name=l143 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 980 1000 0 0 {name=l144 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=Sn4n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 970 0 0 {name=l145 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 1030 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 1000 0 0 {name=l147 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1220 1000 0 0 {name=l148 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1000 0 0 {name=Sn4p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 970 0 0 {name=l149 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1380 1030 0 0 {name=l150 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1340 1000 0 0 {name=l151 sig_type=std_logic lab=cm1b}
C {lab_pin.sym} 1380 1000 0 0 {name=l152 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=Sn5n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1620 970 0 0 {name=l153 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1620 1030 0 0 {name=l154 sig_type=std_logic lab=an}
C {lab_pin.sym} 1580 1000 0 0 {name=l155 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1620 1000 0 0 {name=l156 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1000 0 0 {name=Sn5p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1780 970 0 0 {name=l157 sig_type=std_logic lab=an}
C {lab_pin.sym} 1780 1030 0 0 {name=l158 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1740 1000 0 0 {name=l159 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 1780 1000 0 0 {name=l160 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=Sn6n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 970 0 0 {name=l161 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2020 1030 0 0 {name=l162 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1980 1000 0 0 {name=l163 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 2020 1000 0 0 {name=l164 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1000 0 0 {name=Sn6p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2180 970 0 0 {name=l165 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 2180 1030 0 0 {name=l166 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2140 1000 0 0 {name=l167 sig_type=std_logic lab=cm2b}
C {lab_pin.sym} 2180 1000 0 0 {name=l168 sig_type=std_logic lab=avdd}
T {series switch opens the sense path during ini} 0 740 0 0 0.2 0.2 {}
T {ini holds sense caps at vcm_out and ctl at vbn} 400 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=S7n l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l169 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 420 1230 0 0 {name=l170 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 1200 0 0 {name=l171 sig_type=std_logic lab=ini}
C {lab_pin.sym} 420 1200 0 0 {name=l172 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1200 0 0 {name=S7p l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1170 0 0 {name=l173 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 1230 0 0 {name=l174 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 540 1200 0 0 {name=l175 sig_type=std_logic lab=inib}
C {lab_pin.sym} 580 1200 0 0 {name=l176 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=S8n l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 1170 0 0 {name=l177 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 1230 0 0 {name=l178 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 1200 0 0 {name=l179 sig_type=std_logic lab=sht}
C {lab_pin.sym} 1220 1200 0 0 {name=l180 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1200 0 0 {name=S8p l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 1170 0 0 {name=l181 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 1230 0 0 {name=l182 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1340 1200 0 0 {name=l183 sig_type=std_logic lab=shtb}
C {lab_pin.sym} 1380 1200 0 0 {name=l184 sig_type=std_logic lab=avdd}
T {L=0.5u keeps Vth low at mid-rail, slow, 1.08 V} 1200 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1200 0 0 {name=S9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 1170 0 0 {name=l185 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1720 1230 0 0 {name=l186 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1680 1200 0 0 {name=l187 sig_type=std_logic lab=sht}
C {lab_pin.sym} 1720 1200 0 0 {name=l188 sig_type=std_logic lab=avss}
T {The first-stage outputs are shorted with the outputs.} 1760 1160 0 0 0.2 0.2 {}
T {Otherwise Cc keeps the last residue and M5/M6 drive it into the short.} 1760 1180 0 0 0.2 0.2 {}
