v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD12}
C {lab_pin.sym} -400 -600 0 0 {name=l1 sig_type=std_logic lab=VDD12}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -400 -560 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VBN}
C {lab_pin.sym} -400 -520 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VBP}
C {lab_pin.sym} -400 -480 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUTP}
C {lab_pin.sym} -400 -440 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {opin.sym} -400 -400 0 0 {name=p6 lab=OUTN}
C {lab_pin.sym} -400 -400 0 0 {name=l6 sig_type=std_logic lab=OUTN}
T {delay cell 1} -100 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=MD1A l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l7 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} -80 -200 0 1 {name=l8 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} -120 -200 0 0 {name=l9 sig_type=std_logic lab=n1n}
C {lab_pin.sym} -80 -170 0 1 {name=l10 sig_type=std_logic lab=n1n}
T {diode half, equal to the bias half: half of i_tail each at the low level} -30 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 -200 0 0 {name=MB1A l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 90 -230 0 1 {name=l11 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 90 -200 0 1 {name=l12 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 50 -200 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 90 -170 0 1 {name=l14 sig_type=std_logic lab=n1n}
T {bias half at vbp} 140 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MD1B l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=l15 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 260 -200 0 1 {name=l16 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 220 -200 0 0 {name=l17 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 260 -170 0 1 {name=l18 sig_type=std_logic lab=n1p}
T {matched to MD1A} 310 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 -200 0 0 {name=MB1B l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -230 0 1 {name=l19 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 430 -200 0 1 {name=l20 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 390 -200 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 430 -170 0 1 {name=l22 sig_type=std_logic lab=n1p}
T {matched to MB1A} 480 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 0 0 0 {name=MP1A l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -30 0 1 {name=l23 sig_type=std_logic lab=n1n}
C {lab_pin.sym} -60 0 0 0 {name=l24 sig_type=std_logic lab=n3n}
C {lab_pin.sym} -20 30 0 1 {name=l25 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {w 6u: tail headroom at the crossing, slow_cold} 30 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MP1B l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l27 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 280 0 0 0 {name=l28 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 320 30 0 1 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 320 0 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {matched to MP1A} 370 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 200 0 0 {name=MT1 l=3u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 170 0 1 {name=l31 sig_type=std_logic lab=t1}
C {lab_pin.sym} 110 200 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 150 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {copy of the vbn diode, l 3u: low lambda, w 96u: 150 mv headroom at slow_cold and 65 ua} 200 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -40 380 0 0 {name=CM1A model=cap_cmim w=26.85u l=26.85u m=1 spiceprefix=X}
C {lab_pin.sym} -40 350 0 0 {name=l35 sig_type=std_logic lab=n1n}
C {lab_pin.sym} -40 410 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 380 0 0 {name=CM1B model=cap_cmim w=26.85u l=26.85u m=1 spiceprefix=X}
C {lab_pin.sym} 300 350 0 0 {name=l37 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 300 410 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 130 380 0 0 {name=CW1A model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 130 350 0 0 {name=l39 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 130 410 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 460 380 0 0 {name=CW1B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 460 350 0 0 {name=l41 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 460 410 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {delay cell 2} 700 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MD2A l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l43 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 720 -200 0 1 {name=l44 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 680 -200 0 0 {name=l45 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 720 -170 0 1 {name=l46 sig_type=std_logic lab=n2n}
T {diode half, equal to the bias half: half of i_tail each at the low level} 770 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 -200 0 0 {name=MB2A l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 -230 0 1 {name=l47 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 890 -200 0 1 {name=l48 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 850 -200 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 890 -170 0 1 {name=l50 sig_type=std_logic lab=n2n}
T {bias half at vbp} 940 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -200 0 0 {name=MD2B l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -230 0 1 {name=l51 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1060 -200 0 1 {name=l52 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1020 -200 0 0 {name=l53 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1060 -170 0 1 {name=l54 sig_type=std_logic lab=n2p}
T {matched to MD2A} 1110 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 -200 0 0 {name=MB2B l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 -230 0 1 {name=l55 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1230 -200 0 1 {name=l56 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1190 -200 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1230 -170 0 1 {name=l58 sig_type=std_logic lab=n2p}
T {matched to MB2A} 1280 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MP2A l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 1 {name=l59 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 740 0 0 0 {name=l60 sig_type=std_logic lab=n1p}
C {lab_pin.sym} 780 30 0 1 {name=l61 sig_type=std_logic lab=t2}
C {lab_pin.sym} 780 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {w 6u: tail headroom at the crossing, slow_cold} 830 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MP2B l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l63 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1080 0 0 0 {name=l64 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 1120 30 0 1 {name=l65 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1120 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {matched to MP2A} 1170 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 200 0 0 {name=MT2 l=3u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 950 170 0 1 {name=l67 sig_type=std_logic lab=t2}
C {lab_pin.sym} 910 200 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 950 230 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {copy of the vbn diode, l 3u: low lambda, w 96u: 150 mv headroom at slow_cold and 65 ua} 1000 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 380 0 0 {name=CM2A model=cap_cmim w=26.85u l=26.85u m=1 spiceprefix=X}
C {lab_pin.sym} 760 350 0 0 {name=l71 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 760 410 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 380 0 0 {name=CM2B model=cap_cmim w=26.85u l=26.85u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 350 0 0 {name=l73 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1100 410 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 930 380 0 0 {name=CW2A model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 930 350 0 0 {name=l75 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 930 410 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 380 0 0 {name=CW2B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 350 0 0 {name=l77 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1260 410 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {delay cell 3} 1500 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MD3A l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l79 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1520 -200 0 1 {name=l80 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1480 -200 0 0 {name=l81 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 1520 -170 0 1 {name=l82 sig_type=std_logic lab=n3n}
T {diode half, equal to the bias half: half of i_tail each at the low level} 1570 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 -200 0 0 {name=MB3A l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1690 -230 0 1 {name=l83 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1690 -200 0 1 {name=l84 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1650 -200 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1690 -170 0 1 {name=l86 sig_type=std_logic lab=n3n}
T {bias half at vbp} 1740 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -200 0 0 {name=MD3B l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=l87 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1860 -200 0 1 {name=l88 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1820 -200 0 0 {name=l89 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 1860 -170 0 1 {name=l90 sig_type=std_logic lab=n3p}
T {matched to MD3A} 1910 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 -200 0 0 {name=MB3B l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 -230 0 1 {name=l91 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 2030 -200 0 1 {name=l92 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1990 -200 0 0 {name=l93 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2030 -170 0 1 {name=l94 sig_type=std_logic lab=n3p}
T {matched to MB3A} 2080 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MP3A l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l95 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 1540 0 0 0 {name=l96 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 1580 30 0 1 {name=l97 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1580 0 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {w 6u: tail headroom at the crossing, slow_cold} 1630 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MP3B l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l99 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 1880 0 0 0 {name=l100 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 1920 30 0 1 {name=l101 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1920 0 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {matched to MP3A} 1970 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 200 0 0 {name=MT3 l=3u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 170 0 1 {name=l103 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1710 200 0 0 {name=l104 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1750 230 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 200 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {copy of the vbn diode, l 3u: low lambda, w 96u: 150 mv headroom at slow_cold and 65 ua} 1800 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 380 0 0 {name=CM3A model=cap_cmim w=26.85u l=26.85u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 350 0 0 {name=l107 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 1560 410 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1900 380 0 0 {name=CM3B model=cap_cmim w=26.85u l=26.85u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 350 0 0 {name=l109 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 1900 410 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1730 380 0 0 {name=CW3A model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1730 350 0 0 {name=l111 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 1730 410 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2060 380 0 0 {name=CW3B model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2060 350 0 0 {name=l113 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 2060 410 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {dummy buffers on cells 1 and 2, output buffer on cell 3} -100 420 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 600 0 0 {name=MD1QA l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l115 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} -80 600 0 1 {name=l116 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} -120 600 0 0 {name=l117 sig_type=std_logic lab=d1n}
C {lab_pin.sym} -80 630 0 1 {name=l118 sig_type=std_logic lab=d1n}
T {half width, same levels} -30 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 70 600 0 0 {name=MB1QA l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 90 570 0 1 {name=l119 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 90 600 0 1 {name=l120 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 50 600 0 0 {name=l121 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 90 630 0 1 {name=l122 sig_type=std_logic lab=d1n}
T {half width, same levels} 140 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MD1QB l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l123 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 260 600 0 1 {name=l124 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 220 600 0 0 {name=l125 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 260 630 0 1 {name=l126 sig_type=std_logic lab=d1p}
T {half width, same levels} 310 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 410 600 0 0 {name=MB1QB l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 570 0 1 {name=l127 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 430 600 0 1 {name=l128 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 390 600 0 0 {name=l129 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 430 630 0 1 {name=l130 sig_type=std_logic lab=d1p}
T {half width, same levels} 480 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 800 0 0 {name=MP1QA l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 770 0 1 {name=l131 sig_type=std_logic lab=d1n}
C {lab_pin.sym} -60 800 0 0 {name=l132 sig_type=std_logic lab=n1p}
C {lab_pin.sym} -20 830 0 1 {name=l133 sig_type=std_logic lab=tb1}
C {lab_pin.sym} -20 800 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {half width, same levels} 30 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MP1QB l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l135 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 280 800 0 0 {name=l136 sig_type=std_logic lab=n1n}
C {lab_pin.sym} 320 830 0 1 {name=l137 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 320 800 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {half width, same levels} 370 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1000 0 0 {name=MT1Q l=3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 970 0 1 {name=l139 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 110 1000 0 0 {name=l140 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 150 1030 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 150 1000 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {half of the vbn diode} 200 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MD2QA l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l143 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 720 600 0 1 {name=l144 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 680 600 0 0 {name=l145 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 720 630 0 1 {name=l146 sig_type=std_logic lab=d2n}
T {half width, same levels} 770 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 870 600 0 0 {name=MB2QA l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 890 570 0 1 {name=l147 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 890 600 0 1 {name=l148 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 850 600 0 0 {name=l149 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 890 630 0 1 {name=l150 sig_type=std_logic lab=d2n}
T {half width, same levels} 940 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 600 0 0 {name=MD2QB l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l151 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1060 600 0 1 {name=l152 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1020 600 0 0 {name=l153 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1060 630 0 1 {name=l154 sig_type=std_logic lab=d2p}
T {half width, same levels} 1110 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1210 600 0 0 {name=MB2QB l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 570 0 1 {name=l155 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1230 600 0 1 {name=l156 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1190 600 0 0 {name=l157 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1230 630 0 1 {name=l158 sig_type=std_logic lab=d2p}
T {half width, same levels} 1280 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 800 0 0 {name=MP2QA l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l159 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 740 800 0 0 {name=l160 sig_type=std_logic lab=n2p}
C {lab_pin.sym} 780 830 0 1 {name=l161 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 780 800 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {half width, same levels} 830 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MP2QB l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l163 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1080 800 0 0 {name=l164 sig_type=std_logic lab=n2n}
C {lab_pin.sym} 1120 830 0 1 {name=l165 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1120 800 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {half width, same levels} 1170 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 930 1000 0 0 {name=MT2Q l=3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 950 970 0 1 {name=l167 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 910 1000 0 0 {name=l168 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 950 1030 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 1000 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {half of the vbn diode} 1000 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MDOQA l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l171 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1520 600 0 1 {name=l172 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1480 600 0 0 {name=l173 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1520 630 0 1 {name=l174 sig_type=std_logic lab=OUTN}
T {half width, same levels} 1570 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 600 0 0 {name=MBOQA l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1690 570 0 1 {name=l175 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1690 600 0 1 {name=l176 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1650 600 0 0 {name=l177 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1690 630 0 1 {name=l178 sig_type=std_logic lab=OUTN}
T {half width, same levels} 1740 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 600 0 0 {name=MDOQB l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 570 0 1 {name=l179 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1860 600 0 1 {name=l180 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1820 600 0 0 {name=l181 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1860 630 0 1 {name=l182 sig_type=std_logic lab=OUTP}
T {half width, same levels} 1910 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 600 0 0 {name=MBOQB l=1u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2030 570 0 1 {name=l183 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 2030 600 0 1 {name=l184 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1990 600 0 0 {name=l185 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2030 630 0 1 {name=l186 sig_type=std_logic lab=OUTP}
T {half width, same levels} 2080 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 800 0 0 {name=MPOQA l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l187 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1540 800 0 0 {name=l188 sig_type=std_logic lab=n3p}
C {lab_pin.sym} 1580 830 0 1 {name=l189 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1580 800 0 1 {name=l190 sig_type=std_logic lab=VSS}
T {half width, same levels} 1630 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MPOQB l=0.5u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l191 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1880 800 0 0 {name=l192 sig_type=std_logic lab=n3n}
C {lab_pin.sym} 1920 830 0 1 {name=l193 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1920 800 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {half width, same levels} 1970 775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1730 1000 0 0 {name=MTOQ l=3u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 970 0 1 {name=l195 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1710 1000 0 0 {name=l196 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1750 1030 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1750 1000 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {half of the vbn diode} 1800 975 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 1100 0 0 {name=CL1P model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 460 1070 0 0 {name=l199 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 460 1130 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {stands in for the converter input} 530 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -40 1100 0 0 {name=CL1N model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -40 1070 0 0 {name=l201 sig_type=std_logic lab=d1n}
C {lab_pin.sym} -40 1130 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 1100 0 0 {name=CL2P model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 1070 0 0 {name=l203 sig_type=std_logic lab=d2p}
C {lab_pin.sym} 1260 1130 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 1100 0 0 {name=CL2N model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 760 1070 0 0 {name=l205 sig_type=std_logic lab=d2n}
C {lab_pin.sym} 760 1130 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 -300 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 -330 0 0 {name=l207 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -300 -270 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {vbp runs to six cells} -230 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 -130 0 0 {name=l209 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -300 -70 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {vbn runs to six tails} -230 -125 0 0 0.2 0.2 {}
