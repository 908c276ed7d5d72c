v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=str}
C {opin.sym} -400 -400 0 0 {name=p6 lab=dp}
C {opin.sym} -400 -360 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -320 0 0 {name=p8 lab=dec}
T {STROBE} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=MSTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 120 -530 120 -550 {lab=avdd}
C {lab_pin.sym} 120 -550 0 1 {name=l1 sig_type=std_logic lab=avdd}
N 120 -470 120 -450 {lab=strb}
C {lab_pin.sym} 120 -450 0 1 {name=l2 sig_type=std_logic lab=strb}
N 80 -500 60 -500 {lab=str}
C {lab_pin.sym} 60 -500 0 0 {name=l3 sig_type=std_logic lab=str}
N 120 -500 140 -500 {lab=avdd}
C {lab_pin.sym} 140 -500 0 1 {name=l4 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MSTN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 120 -330 120 -350 {lab=strb}
C {lab_pin.sym} 120 -350 0 1 {name=l5 sig_type=std_logic lab=strb}
N 120 -270 120 -250 {lab=avss}
C {lab_pin.sym} 120 -250 0 1 {name=l6 sig_type=std_logic lab=avss}
N 80 -300 60 -300 {lab=str}
C {lab_pin.sym} 60 -300 0 0 {name=l7 sig_type=std_logic lab=str}
N 120 -300 140 -300 {lab=avss}
C {lab_pin.sym} 140 -300 0 1 {name=l8 sig_type=std_logic lab=avss}
T {narrow, leaks in power-down} 40 -240 0 0 0.15 0.15 {}
T {STRONGARM} 400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MTAIL l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 520 -530 520 -550 {lab=avdd}
C {lab_pin.sym} 520 -550 0 1 {name=l9 sig_type=std_logic lab=avdd}
N 520 -470 520 -450 {lab=tail}
C {lab_pin.sym} 520 -450 0 1 {name=l10 sig_type=std_logic lab=tail}
N 480 -500 460 -500 {lab=strb}
C {lab_pin.sym} 460 -500 0 0 {name=l11 sig_type=std_logic lab=strb}
N 520 -500 540 -500 {lab=avdd}
C {lab_pin.sym} 540 -500 0 1 {name=l12 sig_type=std_logic lab=avdd}
T {L=0.3u: PMOS leaks less when longer} 440 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MINP l=1.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -330 420 -350 {lab=tail}
C {lab_pin.sym} 420 -350 0 1 {name=l13 sig_type=std_logic lab=tail}
N 420 -270 420 -250 {lab=x1}
C {lab_pin.sym} 420 -250 0 1 {name=l14 sig_type=std_logic lab=x1}
N 380 -300 360 -300 {lab=inp}
C {lab_pin.sym} 360 -300 0 0 {name=l15 sig_type=std_logic lab=inp}
N 420 -300 440 -300 {lab=avdd}
C {lab_pin.sym} 440 -300 0 1 {name=l16 sig_type=std_logic lab=avdd}
T {9 um2 each, 1.0 mV pair sigma} 340 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MINN l=1.5u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -330 620 -350 {lab=tail}
C {lab_pin.sym} 620 -350 0 1 {name=l17 sig_type=std_logic lab=tail}
N 620 -270 620 -250 {lab=x2}
C {lab_pin.sym} 620 -250 0 1 {name=l18 sig_type=std_logic lab=x2}
N 580 -300 560 -300 {lab=inn}
C {lab_pin.sym} 560 -300 0 0 {name=l19 sig_type=std_logic lab=inn}
N 620 -300 640 -300 {lab=avdd}
C {lab_pin.sym} 640 -300 0 1 {name=l20 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MLP1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 -130 420 -150 {lab=x1}
C {lab_pin.sym} 420 -150 0 1 {name=l21 sig_type=std_logic lab=x1}
N 420 -70 420 -50 {lab=o1}
C {lab_pin.sym} 420 -50 0 1 {name=l22 sig_type=std_logic lab=o1}
N 380 -100 360 -100 {lab=o2}
C {lab_pin.sym} 360 -100 0 0 {name=l23 sig_type=std_logic lab=o2}
N 420 -100 440 -100 {lab=avdd}
C {lab_pin.sym} 440 -100 0 1 {name=l24 sig_type=std_logic lab=avdd}
T {L=0.2u: less offset than minimum} 340 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MLP2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 -130 620 -150 {lab=x2}
C {lab_pin.sym} 620 -150 0 1 {name=l25 sig_type=std_logic lab=x2}
N 620 -70 620 -50 {lab=o2}
C {lab_pin.sym} 620 -50 0 1 {name=l26 sig_type=std_logic lab=o2}
N 580 -100 560 -100 {lab=o1}
C {lab_pin.sym} 560 -100 0 0 {name=l27 sig_type=std_logic lab=o1}
N 620 -100 640 -100 {lab=avdd}
C {lab_pin.sym} 640 -100 0 1 {name=l28 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MLN1 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 420 70 420 50 {lab=o1}
C {lab_pin.sym} 420 50 0 1 {name=l29 sig_type=std_logic lab=o1}
N 420 130 420 150 {lab=avss}
C {lab_pin.sym} 420 150 0 1 {name=l30 sig_type=std_logic lab=avss}
N 380 100 360 100 {lab=o2}
C {lab_pin.sym} 360 100 0 0 {name=l31 sig_type=std_logic lab=o2}
N 420 100 440 100 {lab=avss}
C {lab_pin.sym} 440 100 0 1 {name=l32 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MLN2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 620 70 620 50 {lab=o2}
C {lab_pin.sym} 620 50 0 1 {name=l33 sig_type=std_logic lab=o2}
N 620 130 620 150 {lab=avss}
C {lab_pin.sym} 620 150 0 1 {name=l34 sig_type=std_logic lab=avss}
N 580 100 560 100 {lab=o1}
C {lab_pin.sym} 560 100 0 0 {name=l35 sig_type=std_logic lab=o1}
N 620 100 640 100 {lab=avss}
C {lab_pin.sym} 640 100 0 1 {name=l36 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MRX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -330 920 -350 {lab=x1}
C {lab_pin.sym} 920 -350 0 1 {name=l37 sig_type=std_logic lab=x1}
N 920 -270 920 -250 {lab=avss}
C {lab_pin.sym} 920 -250 0 1 {name=l38 sig_type=std_logic lab=avss}
N 880 -300 860 -300 {lab=strb}
C {lab_pin.sym} 860 -300 0 0 {name=l39 sig_type=std_logic lab=strb}
N 920 -300 940 -300 {lab=avss}
C {lab_pin.sym} 940 -300 0 1 {name=l40 sig_type=std_logic lab=avss}
T {reset, minimum} 840 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -300 0 0 {name=MRX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1080 -330 1080 -350 {lab=x2}
C {lab_pin.sym} 1080 -350 0 1 {name=l41 sig_type=std_logic lab=x2}
N 1080 -270 1080 -250 {lab=avss}
C {lab_pin.sym} 1080 -250 0 1 {name=l42 sig_type=std_logic lab=avss}
N 1040 -300 1020 -300 {lab=strb}
C {lab_pin.sym} 1020 -300 0 0 {name=l43 sig_type=std_logic lab=strb}
N 1080 -300 1100 -300 {lab=avss}
C {lab_pin.sym} 1100 -300 0 1 {name=l44 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MRO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 920 -130 920 -150 {lab=o1}
C {lab_pin.sym} 920 -150 0 1 {name=l45 sig_type=std_logic lab=o1}
N 920 -70 920 -50 {lab=avss}
C {lab_pin.sym} 920 -50 0 1 {name=l46 sig_type=std_logic lab=avss}
N 880 -100 860 -100 {lab=strb}
C {lab_pin.sym} 860 -100 0 0 {name=l47 sig_type=std_logic lab=strb}
N 920 -100 940 -100 {lab=avss}
C {lab_pin.sym} 940 -100 0 1 {name=l48 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -100 0 0 {name=MRO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1080 -130 1080 -150 {lab=o2}
C {lab_pin.sym} 1080 -150 0 1 {name=l49 sig_type=std_logic lab=o2}
N 1080 -70 1080 -50 {lab=avss}
C {lab_pin.sym} 1080 -50 0 1 {name=l50 sig_type=std_logic lab=avss}
N 1040 -100 1020 -100 {lab=strb}
C {lab_pin.sym} 1020 -100 0 0 {name=l51 sig_type=std_logic lab=strb}
N 1080 -100 1100 -100 {lab=avss}
C {lab_pin.sym} 1100 -100 0 1 {name=l52 sig_type=std_logic lab=avss}
T {inp > inn: o2 wins} 400 200 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1300 -700 0 0 0.4 0.4 {}
T {dp = o2 & !o1, dn = o1 & !o2, so the DAC never sees both} 1300 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MB1P l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -530 1320 -550 {lab=avdd}
C {lab_pin.sym} 1320 -550 0 1 {name=l53 sig_type=std_logic lab=avdd}
N 1320 -470 1320 -450 {lab=o1b}
C {lab_pin.sym} 1320 -450 0 1 {name=l54 sig_type=std_logic lab=o1b}
N 1280 -500 1260 -500 {lab=o1}
C {lab_pin.sym} 1260 -500 0 0 {name=l55 sig_type=std_logic lab=o1}
N 1320 -500 1340 -500 {lab=avdd}
C {lab_pin.sym} 1340 -500 0 1 {name=l56 sig_type=std_logic lab=avdd}
T {equal loads on o1 and o2} 1240 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MB1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 -330 1320 -350 {lab=o1b}
C {lab_pin.sym} 1320 -350 0 1 {name=l57 sig_type=std_logic lab=o1b}
N 1320 -270 1320 -250 {lab=avss}
C {lab_pin.sym} 1320 -250 0 1 {name=l58 sig_type=std_logic lab=avss}
N 1280 -300 1260 -300 {lab=o1}
C {lab_pin.sym} 1260 -300 0 0 {name=l59 sig_type=std_logic lab=o1}
N 1320 -300 1340 -300 {lab=avss}
C {lab_pin.sym} 1340 -300 0 1 {name=l60 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -500 0 0 {name=MB2P l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1480 -530 1480 -550 {lab=avdd}
C {lab_pin.sym} 1480 -550 0 1 {name=l61 sig_type=std_logic lab=avdd}
N 1480 -470 1480 -450 {lab=o2b}
C {lab_pin.sym} 1480 -450 0 1 {name=l62 sig_type=std_logic lab=o2b}
N 1440 -500 1420 -500 {lab=o2}
C {lab_pin.sym} 1420 -500 0 0 {name=l63 sig_type=std_logic lab=o2}
N 1480 -500 1500 -500 {lab=avdd}
C {lab_pin.sym} 1500 -500 0 1 {name=l64 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -300 0 0 {name=MB2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1480 -330 1480 -350 {lab=o2b}
C {lab_pin.sym} 1480 -350 0 1 {name=l65 sig_type=std_logic lab=o2b}
N 1480 -270 1480 -250 {lab=avss}
C {lab_pin.sym} 1480 -250 0 1 {name=l66 sig_type=std_logic lab=avss}
N 1440 -300 1420 -300 {lab=o2}
C {lab_pin.sym} 1420 -300 0 0 {name=l67 sig_type=std_logic lab=o2}
N 1480 -300 1500 -300 {lab=avss}
C {lab_pin.sym} 1500 -300 0 1 {name=l68 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -500 0 0 {name=MDP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 -530 1720 -550 {lab=avdd}
C {lab_pin.sym} 1720 -550 0 1 {name=l69 sig_type=std_logic lab=avdd}
N 1720 -470 1720 -450 {lab=dp_s}
C {lab_pin.sym} 1720 -450 0 1 {name=l70 sig_type=std_logic lab=dp_s}
N 1680 -500 1660 -500 {lab=o2b}
C {lab_pin.sym} 1660 -500 0 0 {name=l71 sig_type=std_logic lab=o2b}
N 1720 -500 1740 -500 {lab=avdd}
C {lab_pin.sym} 1740 -500 0 1 {name=l72 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -500 0 0 {name=MDP2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 -530 1880 -550 {lab=dp_s}
C {lab_pin.sym} 1880 -550 0 1 {name=l73 sig_type=std_logic lab=dp_s}
N 1880 -470 1880 -450 {lab=dp}
C {lab_pin.sym} 1880 -450 0 1 {name=l74 sig_type=std_logic lab=dp}
N 1840 -500 1820 -500 {lab=o1}
C {lab_pin.sym} 1820 -500 0 0 {name=l75 sig_type=std_logic lab=o1}
N 1880 -500 1900 -500 {lab=avdd}
C {lab_pin.sym} 1900 -500 0 1 {name=l76 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MDP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 -330 1720 -350 {lab=dp}
C {lab_pin.sym} 1720 -350 0 1 {name=l77 sig_type=std_logic lab=dp}
N 1720 -270 1720 -250 {lab=avss}
C {lab_pin.sym} 1720 -250 0 1 {name=l78 sig_type=std_logic lab=avss}
N 1680 -300 1660 -300 {lab=o2b}
C {lab_pin.sym} 1660 -300 0 0 {name=l79 sig_type=std_logic lab=o2b}
N 1720 -300 1740 -300 {lab=avss}
C {lab_pin.sym} 1740 -300 0 1 {name=l80 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -300 0 0 {name=MDP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 -330 1880 -350 {lab=dp}
C {lab_pin.sym} 1880 -350 0 1 {name=l81 sig_type=std_logic lab=dp}
N 1880 -270 1880 -250 {lab=avss}
C {lab_pin.sym} 1880 -250 0 1 {name=l82 sig_type=std_logic lab=avss}
N 1840 -300 1820 -300 {lab=o1}
C {lab_pin.sym} 1820 -300 0 0 {name=l83 sig_type=std_logic lab=o1}
N 1880 -300 1900 -300 {lab=avss}
C {lab_pin.sym} 1900 -300 0 1 {name=l84 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -500 0 0 {name=MDN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -530 2120 -550 {lab=avdd}
C {lab_pin.sym} 2120 -550 0 1 {name=l85 sig_type=std_logic lab=avdd}
N 2120 -470 2120 -450 {lab=dn_s}
C {lab_pin.sym} 2120 -450 0 1 {name=l86 sig_type=std_logic lab=dn_s}
N 2080 -500 2060 -500 {lab=o1b}
C {lab_pin.sym} 2060 -500 0 0 {name=l87 sig_type=std_logic lab=o1b}
N 2120 -500 2140 -500 {lab=avdd}
C {lab_pin.sym} 2140 -500 0 1 {name=l88 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 -500 0 0 {name=MDN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2280 -530 2280 -550 {lab=dn_s}
C {lab_pin.sym} 2280 -550 0 1 {name=l89 sig_type=std_logic lab=dn_s}
N 2280 -470 2280 -450 {lab=dn}
C {lab_pin.sym} 2280 -450 0 1 {name=l90 sig_type=std_logic lab=dn}
N 2240 -500 2220 -500 {lab=o2}
C {lab_pin.sym} 2220 -500 0 0 {name=l91 sig_type=std_logic lab=o2}
N 2280 -500 2300 -500 {lab=avdd}
C {lab_pin.sym} 2300 -500 0 1 {name=l92 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -300 0 0 {name=MDN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2120 -330 2120 -350 {lab=dn}
C {lab_pin.sym} 2120 -350 0 1 {name=l93 sig_type=std_logic lab=dn}
N 2120 -270 2120 -250 {lab=avss}
C {lab_pin.sym} 2120 -250 0 1 {name=l94 sig_type=std_logic lab=avss}
N 2080 -300 2060 -300 {lab=o1b}
C {lab_pin.sym} 2060 -300 0 0 {name=l95 sig_type=std_logic lab=o1b}
N 2120 -300 2140 -300 {lab=avss}
C {lab_pin.sym} 2140 -300 0 1 {name=l96 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -300 0 0 {name=MDN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2280 -330 2280 -350 {lab=dn}
C {lab_pin.sym} 2280 -350 0 1 {name=l97 sig_type=std_logic lab=dn}
N 2280 -270 2280 -250 {lab=avss}
C {lab_pin.sym} 2280 -250 0 1 {name=l98 sig_type=std_logic lab=avss}
N 2240 -300 2220 -300 {lab=o2}
C {lab_pin.sym} 2220 -300 0 0 {name=l99 sig_type=std_logic lab=o2}
N 2280 -300 2300 -300 {lab=avss}
C {lab_pin.sym} 2300 -300 0 1 {name=l100 sig_type=std_logic lab=avss}
T {DECISION LATCH} 1300 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MQ1 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 170 1320 150 {lab=avdd}
C {lab_pin.sym} 1320 150 0 1 {name=l101 sig_type=std_logic lab=avdd}
N 1320 230 1320 250 {lab=dec_s}
C {lab_pin.sym} 1320 250 0 1 {name=l102 sig_type=std_logic lab=dec_s}
N 1280 200 1260 200 {lab=dn}
C {lab_pin.sym} 1260 200 0 0 {name=l103 sig_type=std_logic lab=dn}
N 1320 200 1340 200 {lab=avdd}
C {lab_pin.sym} 1340 200 0 1 {name=l104 sig_type=std_logic lab=avdd}
T {holds dec through reset} 1240 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 200 0 0 {name=MQ2 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1480 170 1480 150 {lab=dec_s}
C {lab_pin.sym} 1480 150 0 1 {name=l105 sig_type=std_logic lab=dec_s}
N 1480 230 1480 250 {lab=dec}
C {lab_pin.sym} 1480 250 0 1 {name=l106 sig_type=std_logic lab=dec}
N 1440 200 1420 200 {lab=decb}
C {lab_pin.sym} 1420 200 0 0 {name=l107 sig_type=std_logic lab=decb}
N 1480 200 1500 200 {lab=avdd}
C {lab_pin.sym} 1500 200 0 1 {name=l108 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1320 370 1320 350 {lab=dec}
C {lab_pin.sym} 1320 350 0 1 {name=l109 sig_type=std_logic lab=dec}
N 1320 430 1320 450 {lab=avss}
C {lab_pin.sym} 1320 450 0 1 {name=l110 sig_type=std_logic lab=avss}
N 1280 400 1260 400 {lab=dn}
C {lab_pin.sym} 1260 400 0 0 {name=l111 sig_type=std_logic lab=dn}
N 1320 400 1340 400 {lab=avss}
C {lab_pin.sym} 1340 400 0 1 {name=l112 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1480 370 1480 350 {lab=dec}
C {lab_pin.sym} 1480 350 0 1 {name=l113 sig_type=std_logic lab=dec}
N 1480 430 1480 450 {lab=avss}
C {lab_pin.sym} 1480 450 0 1 {name=l114 sig_type=std_logic lab=avss}
N 1440 400 1420 400 {lab=decb}
C {lab_pin.sym} 1420 400 0 0 {name=l115 sig_type=std_logic lab=decb}
N 1480 400 1500 400 {lab=avss}
C {lab_pin.sym} 1500 400 0 1 {name=l116 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MQ5 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 170 1720 150 {lab=avdd}
C {lab_pin.sym} 1720 150 0 1 {name=l117 sig_type=std_logic lab=avdd}
N 1720 230 1720 250 {lab=decb_s}
C {lab_pin.sym} 1720 250 0 1 {name=l118 sig_type=std_logic lab=decb_s}
N 1680 200 1660 200 {lab=dp}
C {lab_pin.sym} 1660 200 0 0 {name=l119 sig_type=std_logic lab=dp}
N 1720 200 1740 200 {lab=avdd}
C {lab_pin.sym} 1740 200 0 1 {name=l120 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 200 0 0 {name=MQ6 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 170 1880 150 {lab=decb_s}
C {lab_pin.sym} 1880 150 0 1 {name=l121 sig_type=std_logic lab=decb_s}
N 1880 230 1880 250 {lab=decb}
C {lab_pin.sym} 1880 250 0 1 {name=l122 sig_type=std_logic lab=decb}
N 1840 200 1820 200 {lab=dec}
C {lab_pin.sym} 1820 200 0 0 {name=l123 sig_type=std_logic lab=dec}
N 1880 200 1900 200 {lab=avdd}
C {lab_pin.sym} 1900 200 0 1 {name=l124 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MQ7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1720 370 1720 350 {lab=decb}
C {lab_pin.sym} 1720 350 0 1 {name=l125 sig_type=std_logic lab=decb}
N 1720 430 1720 450 {lab=avss}
C {lab_pin.sym} 1720 450 0 1 {name=l126 sig_type=std_logic lab=avss}
N 1680 400 1660 400 {lab=dp}
C {lab_pin.sym} 1660 400 0 0 {name=l127 sig_type=std_logic lab=dp}
N 1720 400 1740 400 {lab=avss}
C {lab_pin.sym} 1740 400 0 1 {name=l128 sig_type=std_logic lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 400 0 0 {name=MQ8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1880 370 1880 350 {lab=decb}
C {lab_pin.sym} 1880 350 0 1 {name=l129 sig_type=std_logic lab=decb}
N 1880 430 1880 450 {lab=avss}
C {lab_pin.sym} 1880 450 0 1 {name=l130 sig_type=std_logic lab=avss}
N 1840 400 1820 400 {lab=dec}
C {lab_pin.sym} 1820 400 0 0 {name=l131 sig_type=std_logic lab=dec}
N 1880 400 1900 400 {lab=avss}
C {lab_pin.sym} 1900 400 0 1 {name=l132 sig_type=std_logic lab=avss}
