v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RB model=rhigh w=0.5u l=24u m=1 b=0 body=VSS spiceprefix=X}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 100 130 0 0 {name=l2 sig_type=std_logic lab=nbias}
T {about 65k: 10 uA bias, no start-up state} 60 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MNB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 340 100 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 130 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {bias diode, long L for matched tails} 320 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MTa l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l7 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 600 100 0 1 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 130 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {tail 10 uA, copy of MNB} 580 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MIa1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 70 0 0 {name=l11 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 860 100 0 1 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} 900 130 0 0 {name=l13 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 900 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {input pair, L 0.5u as the ring pair} 840 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 100 0 0 {name=MIa2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 70 0 0 {name=l15 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 1120 100 0 1 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1160 130 0 0 {name=l17 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1160 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {input pair, matched to the other half} 1100 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPa1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l19 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 1380 100 0 1 {name=l20 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 1420 70 0 0 {name=l21 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1420 100 0 0 {name=l22 sig_type=std_logic lab=VDD12}
T {mirror diode} 1360 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 280 0 0 {name=MPa2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 310 0 0 {name=l23 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 80 280 0 1 {name=l24 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 120 250 0 0 {name=l25 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 280 0 0 {name=l26 sig_type=std_logic lab=VDD12}
T {mirror output, copy of the diode} 60 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 280 0 0 {name=MSap l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 310 0 0 {name=l27 sig_type=std_logic lab=inv_a}
C {lab_pin.sym} 340 280 0 1 {name=l28 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 380 250 0 0 {name=l29 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 380 280 0 0 {name=l30 sig_type=std_logic lab=VDD12}
T {skewed: trips above the 0.65 V low level} 320 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 280 0 0 {name=MSan l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=l31 sig_type=std_logic lab=inv_a}
C {lab_pin.sym} 600 280 0 1 {name=l32 sig_type=std_logic lab=cmp_a}
C {lab_pin.sym} 640 310 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 280 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {weak pull-down sets the skew} 580 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 280 0 0 {name=MLap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 310 0 0 {name=l35 sig_type=std_logic lab=phase_a}
C {lab_pin.sym} 860 280 0 1 {name=l36 sig_type=std_logic lab=inv_a}
C {lab_pin.sym} 900 250 0 0 {name=l37 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 900 280 0 0 {name=l38 sig_type=std_logic lab=VDD12}
T {logic level} 840 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 280 0 0 {name=MLan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 250 0 0 {name=l39 sig_type=std_logic lab=phase_a}
C {lab_pin.sym} 1120 280 0 1 {name=l40 sig_type=std_logic lab=inv_a}
C {lab_pin.sym} 1160 310 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 280 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {logic level} 1100 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 280 0 0 {name=MCap l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 0 {name=l43 sig_type=std_logic lab=phase_a_n}
C {lab_pin.sym} 1380 280 0 1 {name=l44 sig_type=std_logic lab=phase_a}
C {lab_pin.sym} 1420 250 0 0 {name=l45 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1420 280 0 0 {name=l46 sig_type=std_logic lab=VDD12}
T {complement for the gate} 1360 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MCan l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l47 sig_type=std_logic lab=phase_a_n}
C {lab_pin.sym} 80 460 0 1 {name=l48 sig_type=std_logic lab=phase_a}
C {lab_pin.sym} 120 490 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 460 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {complement for the gate} 60 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 460 0 0 {name=MTb l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 430 0 0 {name=l51 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 340 460 0 1 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 490 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 460 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {tail 10 uA, copy of MNB} 320 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 460 0 0 {name=MIb1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l55 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 600 460 0 1 {name=l56 sig_type=std_logic lab=INN}
C {lab_pin.sym} 640 490 0 0 {name=l57 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 640 460 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {input pair, L 0.5u as the ring pair} 580 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 460 0 0 {name=MIb2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 430 0 0 {name=l59 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 860 460 0 1 {name=l60 sig_type=std_logic lab=INP}
C {lab_pin.sym} 900 490 0 0 {name=l61 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 900 460 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {input pair, matched to the other half} 840 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 460 0 0 {name=MPb1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 490 0 0 {name=l63 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 1120 460 0 1 {name=l64 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 1160 430 0 0 {name=l65 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1160 460 0 0 {name=l66 sig_type=std_logic lab=VDD12}
T {mirror diode} 1100 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 460 0 0 {name=MPb2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l67 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 1380 460 0 1 {name=l68 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 1420 430 0 0 {name=l69 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1420 460 0 0 {name=l70 sig_type=std_logic lab=VDD12}
T {mirror output, copy of the diode} 1360 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=MSbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l71 sig_type=std_logic lab=inv_b}
C {lab_pin.sym} 80 640 0 1 {name=l72 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 120 610 0 0 {name=l73 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 640 0 0 {name=l74 sig_type=std_logic lab=VDD12}
T {skewed: trips above the 0.65 V low level} 60 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=MSbn l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 0 {name=l75 sig_type=std_logic lab=inv_b}
C {lab_pin.sym} 340 640 0 1 {name=l76 sig_type=std_logic lab=cmp_b}
C {lab_pin.sym} 380 670 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 640 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {weak pull-down sets the skew} 320 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=MLbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 670 0 0 {name=l79 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 600 640 0 1 {name=l80 sig_type=std_logic lab=inv_b}
C {lab_pin.sym} 640 610 0 0 {name=l81 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 640 640 0 0 {name=l82 sig_type=std_logic lab=VDD12}
T {logic level} 580 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 640 0 0 {name=MLbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l83 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 860 640 0 1 {name=l84 sig_type=std_logic lab=inv_b}
C {lab_pin.sym} 900 670 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 640 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {logic level} 840 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 640 0 0 {name=MCbp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 670 0 0 {name=l87 sig_type=std_logic lab=phase_b_n}
C {lab_pin.sym} 1120 640 0 1 {name=l88 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 1160 610 0 0 {name=l89 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1160 640 0 0 {name=l90 sig_type=std_logic lab=VDD12}
T {complement for the gate} 1100 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 640 0 0 {name=MCbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l91 sig_type=std_logic lab=phase_b_n}
C {lab_pin.sym} 1380 640 0 1 {name=l92 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 1420 670 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 640 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {complement for the gate} 1360 685 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 820 0 0 {name=MGAn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 790 0 0 {name=l95 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 80 820 0 1 {name=l96 sig_type=std_logic lab=phase_a}
C {lab_pin.sym} 120 850 0 0 {name=l97 sig_type=std_logic lab=mid}
C {lab_pin.sym} 120 820 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {pull-up gate, equal strength to MGBn} 60 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 820 0 0 {name=MGAp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l99 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 340 820 0 1 {name=l100 sig_type=std_logic lab=phase_a_n}
C {lab_pin.sym} 380 790 0 0 {name=l101 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 820 0 0 {name=l102 sig_type=std_logic lab=VDD12}
T {pull-up gate, twice W for hole mobility} 320 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 820 0 0 {name=MGBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l103 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 820 0 1 {name=l104 sig_type=std_logic lab=phase_b}
C {lab_pin.sym} 640 850 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 820 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {pull-down gate} 580 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 820 0 0 {name=MGBp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 850 0 0 {name=l107 sig_type=std_logic lab=mid}
C {lab_pin.sym} 860 820 0 1 {name=l108 sig_type=std_logic lab=phase_b_n}
C {lab_pin.sym} 900 790 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 820 0 0 {name=l110 sig_type=std_logic lab=VDD12}
T {pull-down gate, twice W for hole mobility} 840 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 820 0 0 {name=MDp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 850 0 0 {name=l111 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1120 820 0 1 {name=l112 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 790 0 0 {name=l113 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1160 820 0 0 {name=l114 sig_type=std_logic lab=VDD12}
T {driver first stage} 1100 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 820 0 0 {name=MDn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 790 0 0 {name=l115 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1380 820 0 1 {name=l116 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1420 850 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 820 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {driver first stage} 1360 865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MDp2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l119 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 80 1000 0 1 {name=l120 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 120 970 0 0 {name=l121 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 1000 0 0 {name=l122 sig_type=std_logic lab=VDD12}
T {100 fF plus a buffer: 1 ns edges} 60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1000 0 0 {name=MDn2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 970 0 0 {name=l123 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 340 1000 0 1 {name=l124 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 380 1030 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {half the PMOS width for equal edges} 320 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1000 0 0 {name=CWP model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l127 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 1030 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire load: ring output line} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1000 0 0 {name=CWN model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 880 970 0 0 {name=l129 sig_type=std_logic lab=INN}
C {lab_pin.sym} 880 1030 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire load: ring output line} 840 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 1000 0 0 {name=CWC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1140 970 0 0 {name=l131 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1140 1030 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {wire load: clock output to the edge} 1100 1045 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 0 {name=p133 lab=VDD12}
C {iopin.sym} -200 140 0 0 {name=p134 lab=VSS}
C {ipin.sym} -200 180 0 0 {name=p135 lab=INP}
C {ipin.sym} -200 220 0 0 {name=p136 lab=INN}
C {opin.sym} -200 260 0 0 {name=p137 lab=CLK}
