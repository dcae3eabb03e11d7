v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MIN l=4u w=0.5u ng=1 m=298 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 0 {name=l1 sig_type=std_logic lab=icomp_s}
C {lab_pin.sym} 80 100 0 1 {name=l2 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 70 0 0 {name=l3 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VDD12}
T {input diode: 298 units, code 64 at 0.95 of i_comp} 60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=MINSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l5 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 340 100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 70 0 0 {name=l7 sig_type=std_logic lab=icomp_s}
C {lab_pin.sym} 380 100 0 0 {name=l8 sig_type=std_logic lab=VDD12}
T {always-on copy of the bit switches, equal drain voltage} 320 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=MBASE l=4u w=0.5u ng=1 m=220 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l9 sig_type=std_logic lab=base_s}
C {lab_pin.sym} 600 100 0 1 {name=l10 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 640 70 0 0 {name=l11 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 100 0 0 {name=l12 sig_type=std_logic lab=VDD12}
T {base: 220 units, B = 220 for 0.6% steps} 580 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=MBASESW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 860 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 70 0 0 {name=l15 sig_type=std_logic lab=base_s}
C {lab_pin.sym} 900 100 0 0 {name=l16 sig_type=std_logic lab=VDD12}
T {always on, matches the bit switches} 840 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=MB0 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l17 sig_type=std_logic lab=bit0_s}
C {lab_pin.sym} 80 280 0 1 {name=l18 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 250 0 0 {name=l19 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 280 0 0 {name=l20 sig_type=std_logic lab=VDD12}
T {bit 0: 1 units} 60 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 280 0 0 {name=MS0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 280 0 1 {name=l22 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 380 250 0 0 {name=l23 sig_type=std_logic lab=bit0_s}
C {lab_pin.sym} 380 280 0 0 {name=l24 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 280 0 0 {name=MIP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 310 0 0 {name=l25 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 600 280 0 1 {name=l26 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 640 250 0 0 {name=l27 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 280 0 0 {name=l28 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 280 0 0 {name=MIN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 250 0 0 {name=l29 sig_type=std_logic lab=trim0_n}
C {lab_pin.sym} 860 280 0 1 {name=l30 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 900 310 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 280 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 460 0 0 {name=MB1 l=4u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 0 {name=l33 sig_type=std_logic lab=bit1_s}
C {lab_pin.sym} 80 460 0 1 {name=l34 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 430 0 0 {name=l35 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 460 0 0 {name=l36 sig_type=std_logic lab=VDD12}
T {bit 1: 2 units} 60 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 460 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l37 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 460 0 1 {name=l38 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 380 430 0 0 {name=l39 sig_type=std_logic lab=bit1_s}
C {lab_pin.sym} 380 460 0 0 {name=l40 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 460 0 0 {name=MIP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l41 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 600 460 0 1 {name=l42 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 640 430 0 0 {name=l43 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 460 0 0 {name=l44 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 460 0 0 {name=MIN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l45 sig_type=std_logic lab=trim1_n}
C {lab_pin.sym} 860 460 0 1 {name=l46 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 900 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MB2 l=4u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l49 sig_type=std_logic lab=bit2_s}
C {lab_pin.sym} 80 640 0 1 {name=l50 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 610 0 0 {name=l51 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 640 0 0 {name=l52 sig_type=std_logic lab=VDD12}
T {bit 2: 4 units} 60 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 640 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 670 0 0 {name=l53 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 640 0 1 {name=l54 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 380 610 0 0 {name=l55 sig_type=std_logic lab=bit2_s}
C {lab_pin.sym} 380 640 0 0 {name=l56 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l57 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 600 640 0 1 {name=l58 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 640 610 0 0 {name=l59 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 640 0 0 {name=l60 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 640 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l61 sig_type=std_logic lab=trim2_n}
C {lab_pin.sym} 860 640 0 1 {name=l62 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 900 670 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 640 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 820 0 0 {name=MB3 l=4u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l65 sig_type=std_logic lab=bit3_s}
C {lab_pin.sym} 80 820 0 1 {name=l66 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 790 0 0 {name=l67 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 820 0 0 {name=l68 sig_type=std_logic lab=VDD12}
T {bit 3: 8 units} 60 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 820 0 0 {name=MS3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l69 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 820 0 1 {name=l70 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 380 790 0 0 {name=l71 sig_type=std_logic lab=bit3_s}
C {lab_pin.sym} 380 820 0 0 {name=l72 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 820 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l73 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 600 820 0 1 {name=l74 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 640 790 0 0 {name=l75 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 820 0 0 {name=l76 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 820 0 0 {name=MIN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 790 0 0 {name=l77 sig_type=std_logic lab=trim3_n}
C {lab_pin.sym} 860 820 0 1 {name=l78 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 900 850 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 820 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MB4 l=4u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l81 sig_type=std_logic lab=bit4_s}
C {lab_pin.sym} 80 1000 0 1 {name=l82 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 970 0 0 {name=l83 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 1000 0 0 {name=l84 sig_type=std_logic lab=VDD12}
T {bit 4: 16 units} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=MS4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1030 0 0 {name=l85 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 1000 0 1 {name=l86 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 380 970 0 0 {name=l87 sig_type=std_logic lab=bit4_s}
C {lab_pin.sym} 380 1000 0 0 {name=l88 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=MIP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l89 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 600 1000 0 1 {name=l90 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 640 970 0 0 {name=l91 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 1000 0 0 {name=l92 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=MIN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l93 sig_type=std_logic lab=trim4_n}
C {lab_pin.sym} 860 1000 0 1 {name=l94 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 900 1030 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1180 0 0 {name=MB5 l=4u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1210 0 0 {name=l97 sig_type=std_logic lab=bit5_s}
C {lab_pin.sym} 80 1180 0 1 {name=l98 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 1150 0 0 {name=l99 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 1180 0 0 {name=l100 sig_type=std_logic lab=VDD12}
T {bit 5: 32 units} 60 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1180 0 0 {name=MS5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1210 0 0 {name=l101 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 1180 0 1 {name=l102 sig_type=std_logic lab=trim5_n}
C {lab_pin.sym} 380 1150 0 0 {name=l103 sig_type=std_logic lab=bit5_s}
C {lab_pin.sym} 380 1180 0 0 {name=l104 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1180 0 0 {name=MIP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1210 0 0 {name=l105 sig_type=std_logic lab=trim5_n}
C {lab_pin.sym} 600 1180 0 1 {name=l106 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 640 1150 0 0 {name=l107 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 1180 0 0 {name=l108 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1180 0 0 {name=MIN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1150 0 0 {name=l109 sig_type=std_logic lab=trim5_n}
C {lab_pin.sym} 860 1180 0 1 {name=l110 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 900 1210 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1180 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 1225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1360 0 0 {name=MB6 l=4u w=0.5u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 0 {name=l113 sig_type=std_logic lab=bit6_s}
C {lab_pin.sym} 80 1360 0 1 {name=l114 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 120 1330 0 0 {name=l115 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 1360 0 0 {name=l116 sig_type=std_logic lab=VDD12}
T {bit 6: 64 units} 60 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1360 0 0 {name=MS6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1390 0 0 {name=l117 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 340 1360 0 1 {name=l118 sig_type=std_logic lab=trim6_n}
C {lab_pin.sym} 380 1330 0 0 {name=l119 sig_type=std_logic lab=bit6_s}
C {lab_pin.sym} 380 1360 0 0 {name=l120 sig_type=std_logic lab=VDD12}
T {switch: wide, under 5 mV drop} 320 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1360 0 0 {name=MIP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1390 0 0 {name=l121 sig_type=std_logic lab=trim6_n}
C {lab_pin.sym} 600 1360 0 1 {name=l122 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 640 1330 0 0 {name=l123 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 1360 0 0 {name=l124 sig_type=std_logic lab=VDD12}
T {input inverter, minimum size} 580 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1360 0 0 {name=MIN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1330 0 0 {name=l125 sig_type=std_logic lab=trim6_n}
C {lab_pin.sym} 860 1360 0 1 {name=l126 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 900 1390 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1360 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {input inverter, minimum size} 840 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1540 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 100 1510 0 0 {name=l129 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 100 1570 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire load: gate line of 575 units} 60 1585 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1540 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 360 1510 0 0 {name=l131 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 360 1570 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire load: output rail to rbias} 320 1585 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p133 lab=VDD12}
C {iopin.sym} -200 140 0 0 {name=p134 lab=VSS}
C {iopin.sym} -200 180 0 0 {name=p135 lab=ICOMP}
C {iopin.sym} -200 220 0 0 {name=p136 lab=IREF}
C {ipin.sym} -200 260 0 0 {name=p137 lab=trim0}
C {ipin.sym} -200 300 0 0 {name=p138 lab=trim1}
C {ipin.sym} -200 340 0 0 {name=p139 lab=trim2}
C {ipin.sym} -200 380 0 0 {name=p140 lab=trim3}
C {ipin.sym} -200 420 0 0 {name=p141 lab=trim4}
C {ipin.sym} -200 460 0 0 {name=p142 lab=trim5}
C {ipin.sym} -200 500 0 0 {name=p143 lab=trim6}
