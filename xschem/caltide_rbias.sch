v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -600 0 0 {name=p1 lab=VDD12}
C {lab_pin.sym} -500 -600 0 0 {name=l1 sig_type=std_logic lab=VDD12}
C {iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -500 -560 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {iopin.sym} -500 -520 0 0 {name=p3 lab=VBN}
C {lab_pin.sym} -500 -520 0 0 {name=l3 sig_type=std_logic lab=VBN}
C {opin.sym} -500 -480 0 0 {name=p4 lab=VBP}
C {lab_pin.sym} -500 -480 0 0 {name=l4 sig_type=std_logic lab=VBP}
C {opin.sym} -500 -440 0 0 {name=p5 lab=OTAOUT}
C {lab_pin.sym} -500 -440 0 0 {name=l5 sig_type=std_logic lab=OTAOUT}
C {ipin.sym} -500 -400 0 0 {name=p6 lab=SINKGATE}
C {lab_pin.sym} -500 -400 0 0 {name=l6 sig_type=std_logic lab=SINKGATE}
T {tail bias} -300 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 0 0 {name=MREF l=3u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -30 0 1 {name=l8 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -270 0 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -230 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {i_ref diode, same as every ring tail} -180 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 200 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -250 170 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -250 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {vbn wire to the ring} -180 175 0 0 0.2 0.2 {}
T {replica half cell} 100 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MRD l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l14 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 120 -200 0 1 {name=l15 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 80 -200 0 0 {name=l16 sig_type=std_logic lab=rep}
C {lab_pin.sym} 120 -170 0 1 {name=l17 sig_type=std_logic lab=rep}
T {copy of the ring diode half} 170 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 270 -200 0 0 {name=MRB l=1u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 290 -230 0 1 {name=l18 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 290 -200 0 1 {name=l19 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 250 -200 0 0 {name=l20 sig_type=std_logic lab=repgate}
C {lab_pin.sym} 290 -170 0 1 {name=l21 sig_type=std_logic lab=rep}
T {copy of the ring bias half} 340 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MRP l=0.5u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l22 sig_type=std_logic lab=rep}
C {lab_pin.sym} 140 0 0 0 {name=l23 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 180 30 0 1 {name=l24 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 180 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {ring pair device held on} 230 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MRT l=3u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 170 0 1 {name=l26 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 140 200 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 200 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {copy of the ring tail} 230 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=CWR model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l30 sig_type=std_logic lab=rep}
C {lab_pin.sym} 400 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {wire to the ota input} 470 -25 0 0 0.2 0.2 {}
T {replica ota} 700 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MOB l=3u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 400 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {about i_ref / 20} 570 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MOBD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 0 1 {name=l36 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 520 -400 0 1 {name=l37 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 480 -400 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -370 0 1 {name=l39 sig_type=std_logic lab=pbias}
T {pmos bias for the ota, l 1u for a low vdsat} 570 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MO5 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l40 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 780 -400 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -370 0 1 {name=l42 sig_type=std_logic lab=otail}
C {lab_pin.sym} 820 -400 0 1 {name=l43 sig_type=std_logic lab=VDD12}
T {twice mobd, l 1u: tail headroom at vbp high} 870 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MO1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l44 sig_type=std_logic lab=otail}
C {lab_pin.sym} 680 -200 0 0 {name=l45 sig_type=std_logic lab=rep}
C {lab_pin.sym} 720 -170 0 1 {name=l46 sig_type=std_logic lab=omir}
C {lab_pin.sym} 720 -200 0 1 {name=l47 sig_type=std_logic lab=otail}
T {pmos input: the inputs sit at vbp, down to 0.3 v} 770 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MO2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l48 sig_type=std_logic lab=otail}
C {lab_pin.sym} 880 -200 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -170 0 1 {name=l50 sig_type=std_logic lab=o1}
C {lab_pin.sym} 920 -200 0 1 {name=l51 sig_type=std_logic lab=otail}
T {matched to MO1} 970 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MO3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l52 sig_type=std_logic lab=omir}
C {lab_pin.sym} 680 0 0 0 {name=l53 sig_type=std_logic lab=omir}
C {lab_pin.sym} 720 30 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {mirror load, l 2u} 770 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MO4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l56 sig_type=std_logic lab=o1}
C {lab_pin.sym} 880 0 0 0 {name=l57 sig_type=std_logic lab=omir}
C {lab_pin.sym} 920 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {matched to MO3} 970 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MO6 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l60 sig_type=std_logic lab=OTAOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l61 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1220 30 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {same current density as MO4} 1270 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MO7 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l64 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1180 -200 0 0 {name=l65 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -170 0 1 {name=l66 sig_type=std_logic lab=OTAOUT}
C {lab_pin.sym} 1220 -200 0 1 {name=l67 sig_type=std_logic lab=VDD12}
T {four times mobd, same l} 1270 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 -200 0 0 {name=RZ w=0.5e-6 l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -230 0 0 {name=l68 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1450 -170 0 0 {name=l69 sig_type=std_logic lab=ocz}
T {nulling resistor, about 2 / gm of MO6} 1520 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 0 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1450 -30 0 0 {name=l70 sig_type=std_logic lab=ocz}
C {lab_pin.sym} 1450 30 0 0 {name=l71 sig_type=std_logic lab=OTAOUT}
T {miller capacitor, about 3 pF} 1520 -25 0 0 0.2 0.2 {}
T {bias output buffer} 1800 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MX1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l72 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1820 -200 0 1 {name=l73 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1780 -200 0 0 {name=l74 sig_type=std_logic lab=repgate}
C {lab_pin.sym} 1820 -170 0 1 {name=l75 sig_type=std_logic lab=repgate}
T {replica branch, 8 um2 for matching} 1870 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MX2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 1 {name=l76 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 2120 -200 0 1 {name=l77 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 2080 -200 0 0 {name=l78 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2120 -170 0 1 {name=l79 sig_type=std_logic lab=VBP}
T {ring branch, matched to MX1} 2170 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l80 sig_type=std_logic lab=repgate}
C {lab_pin.sym} 1780 0 0 0 {name=l81 sig_type=std_logic lab=SINKGATE}
C {lab_pin.sym} 1820 30 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {l 10u: strong inversion, small current error} 1870 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MS2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l84 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2080 0 0 0 {name=l85 sig_type=std_logic lab=SINKGATE}
C {lab_pin.sym} 2120 30 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {matched to MS1} 2170 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 200 0 0 {name=CB model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l88 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2300 230 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {holds vbp against ring kickback} 2370 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 200 0 0 {name=CWS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1950 170 0 0 {name=l90 sig_type=std_logic lab=SINKGATE}
C {lab_pin.sym} 1950 230 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {sink gate wire} 2020 175 0 0 0.2 0.2 {}
