v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 90 0 0 {name=p4 lab=pd}
C {ipin.sym} -400 120 0 0 {name=p5 lab=pdb}
C {opin.sym} -400 150 0 0 {name=p6 lab=vbp}
C {opin.sym} -400 180 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 210 0 0 {name=p8 lab=vcm_in}
C {opin.sym} -400 240 0 0 {name=p9 lab=vcm_out}
T {IBIAS INPUT} -60 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -180 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -120 2 0 {name=l2 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -150 0 0 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 -150 2 0 {name=l4 sig_type=std_logic lab=avss}
T {short ibias switch} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2A l=2u w=6.48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5552p ad=1.2312p ps=11.52u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 2 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 2 0 {name=l6 sig_type=std_logic lab=vbn_mid1}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2B l=2u w=6.48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5552p ad=1.2312p ps=11.52u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 2 0 {name=l87 sig_type=std_logic lab=vbn_mid1}
C {lab_pin.sym} 20 130 2 0 {name=l88 sig_type=std_logic lab=vbn_mid2}
C {lab_pin.sym} -20 100 0 0 {name=l89 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 100 2 0 {name=l90 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2C l=2u w=6.48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X as=1.5552p ad=1.2312p ps=11.52u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 2 0 {name=l91 sig_type=std_logic lab=vbn_mid2}
C {lab_pin.sym} 20 230 2 0 {name=l92 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 200 0 0 {name=l93 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 200 2 0 {name=l94 sig_type=std_logic lab=avss}
T {vbn diode, 3 in series, 2.16 units} 60 -20 0 0 0.2 0.2 {}
T {0.5 uA a unit at mid-rail at typical} 60 0 0 0 0.2 0.2 {}
T {39 um2 for matching} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 320 2 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 380 2 0 {name=l10 sig_type=std_logic lab=avss}
C {lab_pin.sym} -20 350 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 350 2 0 {name=l12 sig_type=std_logic lab=avss}
T {vbn clamp} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 30 0 0 {name=l14 sig_type=std_logic lab=avss}
T {vbn decoupling} 310 40 0 0 0.2 0.2 {}
T {VBP BRANCH} 340 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M4C l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -380 2 0 {name=l95 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 -320 2 0 {name=l96 sig_type=std_logic lab=vbp_mid2}
C {lab_pin.sym} 380 -350 0 0 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -350 2 0 {name=l98 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M4B l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -280 2 0 {name=l99 sig_type=std_logic lab=vbp_mid2}
C {lab_pin.sym} 420 -220 2 0 {name=l100 sig_type=std_logic lab=vbp_mid1}
C {lab_pin.sym} 380 -250 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -250 2 0 {name=l102 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=M4A l=2u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -180 2 0 {name=l15 sig_type=std_logic lab=vbp_mid1}
C {lab_pin.sym} 420 -120 2 0 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -150 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -150 2 0 {name=l18 sig_type=std_logic lab=avdd}
T {vbp diode, 3 in series, one unit, 0.5 uA} 460 -370 0 0 0.2 0.2 {}
T {18 um2 for matching} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -80 2 0 {name=l19 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 -20 2 0 {name=l20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -50 0 0 {name=l21 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 -50 2 0 {name=l22 sig_type=std_logic lab=avdd}
T {vbp clamp} 460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 20 2 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 80 2 0 {name=l24 sig_type=std_logic lab=net1}
C {lab_pin.sym} 380 50 0 0 {name=l25 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 50 2 0 {name=l26 sig_type=std_logic lab=avss}
T {branch cut} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M7A l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 120 2 0 {name=l27 sig_type=std_logic lab=net1}
C {lab_pin.sym} 420 180 2 0 {name=l28 sig_type=std_logic lab=unit_mid1}
C {lab_pin.sym} 380 150 0 0 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 150 2 0 {name=l30 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M7B l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 220 2 0 {name=l103 sig_type=std_logic lab=unit_mid1}
C {lab_pin.sym} 420 280 2 0 {name=l104 sig_type=std_logic lab=unit_mid2}
C {lab_pin.sym} 380 250 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 250 2 0 {name=l106 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=M7C l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=0.72p ad=0.72p ps=5.44u pd=5.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 320 2 0 {name=l107 sig_type=std_logic lab=unit_mid2}
C {lab_pin.sym} 420 380 2 0 {name=l108 sig_type=std_logic lab=avss}
C {lab_pin.sym} 380 350 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 350 2 0 {name=l110 sig_type=std_logic lab=avss}
T {vbn unit, 3 in series, 18 um2} 460 130 0 0 0.2 0.2 {}
T {MIRROR STACKS} -60 480 0 0 0.3 0.3 {}
T {The diodes and the vbn unit are stacks of 2u-long devices, so their threshold is that of the OTA's own 2u units.} -60 520 0 0 0.2 0.2 {}
T {One 4u-long device at the same W/L shifts the OTA's vbp units by 2 to 6 % and M10 by 30 to 50 %.} -60 540 0 0 0.2 0.2 {}
T {With single 1u / 2u devices the tail current had about 7 % sigma at slow, mostly from M7 against M2, and the} -60 560 0 0 0.2 0.2 {}
T {swing margin at slow fell below 100 mV. The stacks hold it to about 3 %, with the tail's own share near 1 %.} -60 580 0 0 0.2 0.2 {}
T {A stack has no DIBL gain, so the vbn diode has 2.16 units instead of 2.4 for the same current at typical.} -60 600 0 0 0.2 0.2 {}
T {The units then carry 11 % more at slow and 7 % less at fast, and the supply current at typical is unchanged.} -60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -150 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -180 0 0 {name=l31 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 700 -120 0 0 {name=l32 sig_type=std_logic lab=vbp}
T {vbp decoupling to avdd} 710 -110 0 0 0.2 0.2 {}
T {VCM_IN} 740 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -180 2 0 {name=l33 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 -120 2 0 {name=l34 sig_type=std_logic lab=net2}
C {lab_pin.sym} 780 -150 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 -150 2 0 {name=l36 sig_type=std_logic lab=avdd}
T {branch cut} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -80 2 0 {name=l37 sig_type=std_logic lab=net2}
C {lab_pin.sym} 820 -20 2 0 {name=l38 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 780 -50 0 0 {name=l39 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -50 2 0 {name=l40 sig_type=std_logic lab=avdd}
T {vbp unit, 0.5 uA} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 50 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 20 2 0 {name=l41 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 820 80 2 0 {name=l42 sig_type=std_logic lab=avss}
C {lab_pin.sym} 780 50 0 0 {name=l43 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 820 50 2 0 {name=l44 sig_type=std_logic lab=avss}
T {unit diode, about 0.3 V} 860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 120 2 0 {name=l45 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 820 180 2 0 {name=l46 sig_type=std_logic lab=avss}
C {lab_pin.sym} 780 150 0 0 {name=l47 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 150 2 0 {name=l48 sig_type=std_logic lab=avss}
T {vcm_in clamp} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -50 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -80 0 0 {name=l49 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 1100 -20 0 0 {name=l50 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1180 -50 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -80 0 0 {name=l51 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 1180 -20 0 0 {name=l52 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1100 70 0 0 {name=C5 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 40 0 0 {name=l53 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 1100 100 0 0 {name=l54 sig_type=std_logic lab=avss}
T {vcm_in decoupling, 0.45 pF} 1100 230 0 0 0.2 0.2 {}
T {VCM_OUT} 1140 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -180 2 0 {name=l55 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 -120 2 0 {name=l56 sig_type=std_logic lab=net3}
C {lab_pin.sym} 1180 -150 0 0 {name=l57 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -150 2 0 {name=l58 sig_type=std_logic lab=avdd}
T {branch cut} 1260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=M13 l=5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -80 2 0 {name=l59 sig_type=std_logic lab=net3}
C {lab_pin.sym} 1220 -20 2 0 {name=l60 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1180 -50 0 0 {name=l61 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1220 -50 2 0 {name=l62 sig_type=std_logic lab=net3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 50 0 0 {name=M14 l=5u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 20 2 0 {name=l63 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1220 80 2 0 {name=l64 sig_type=std_logic lab=net4}
C {lab_pin.sym} 1180 50 0 0 {name=l65 sig_type=std_logic lab=net4}
C {lab_pin.sym} 1220 50 2 0 {name=l66 sig_type=std_logic lab=vcm_out}
T {matched diodes, each in its own well} 1260 -70 0 0 0.2 0.2 {}
T {L=5u: 0.3 uA at typical} 1260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 120 2 0 {name=l67 sig_type=std_logic lab=net4}
C {lab_pin.sym} 1220 180 2 0 {name=l68 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1180 150 0 0 {name=l69 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 150 2 0 {name=l70 sig_type=std_logic lab=avss}
T {branch cut} 1260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -50 0 0 {name=C7 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -80 0 0 {name=l71 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1500 -20 0 0 {name=l72 sig_type=std_logic lab=vcm_out}
C {sg13g2_pr/cap_cmim.sym} 1580 -50 0 0 {name=C8 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -80 0 0 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 -20 0 0 {name=l74 sig_type=std_logic lab=vcm_out}
C {sg13g2_pr/cap_cmim.sym} 1500 70 0 0 {name=C9 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 40 0 0 {name=l75 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1500 100 0 0 {name=l76 sig_type=std_logic lab=avss}
C {sg13g2_pr/cap_cmim.sym} 1580 70 0 0 {name=C10 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 40 0 0 {name=l77 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1580 100 0 0 {name=l78 sig_type=std_logic lab=avss}
T {split decoupling keeps avdd/2 on supply steps} 1500 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -50 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -80 2 0 {name=l79 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1820 -20 2 0 {name=l80 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1780 -50 0 0 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1820 -50 2 0 {name=l82 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 50 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 20 2 0 {name=l83 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1820 80 2 0 {name=l84 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1780 50 0 0 {name=l85 sig_type=std_logic lab=vcm_out}
C {lab_pin.sym} 1820 50 2 0 {name=l86 sig_type=std_logic lab=vcm_out}
T {keeper of two equal off devices} 1860 -70 0 0 0.2 0.2 {}
T {holds avdd/2 in power-down} 1860 -50 0 0 0.2 0.2 {}
