v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDD12}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=ICOMP}
C {opin.sym} -400 -80 0 0 {name=p4 lab=VLOW}
C {opin.sym} -400 -40 0 0 {name=p5 lab=REFOUT}
C {ipin.sym} -400 0 0 0 {name=p6 lab=REFGATE}
T {ladder: 96 equal units of 12.5 mV on VDD12} -400 100 0 0 0.2 0.2 {}
T {taps: vx = 20 units, vr1 = 26, vr2 = 28, vr3 = 31, VLOW = 48 (balance near 80, 39 and -24 C)} -400 130 0 0 0.2 0.2 {}
T {shape knobs: the load that each MS copies (da rises with T, db falls), the tail units of MPT1..3,} 1200 900 0 0 0.2 0.2 {}
T {the I_0 share (MPI units times MS0 over MNI), and the taps vr1..vr3 on the ladder} 1200 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=RL96 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 190 0 0 {name=l1 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 720 250 0 0 {name=l2 sig_type=std_logic lab=lad95}
T {unit segment, equal for ratio} 735 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RL95 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 0 {name=l3 sig_type=std_logic lab=lad95}
C {lab_pin.sym} 720 330 0 0 {name=l4 sig_type=std_logic lab=lad94}
T {unit segment, equal for ratio} 735 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 380 0 0 {name=RL94 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 350 0 0 {name=l5 sig_type=std_logic lab=lad94}
C {lab_pin.sym} 720 410 0 0 {name=l6 sig_type=std_logic lab=lad93}
T {unit segment, equal for ratio} 735 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 460 0 0 {name=RL93 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 430 0 0 {name=l7 sig_type=std_logic lab=lad93}
C {lab_pin.sym} 720 490 0 0 {name=l8 sig_type=std_logic lab=lad92}
T {unit segment, equal for ratio} 735 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 540 0 0 {name=RL92 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 510 0 0 {name=l9 sig_type=std_logic lab=lad92}
C {lab_pin.sym} 720 570 0 0 {name=l10 sig_type=std_logic lab=lad91}
T {unit segment, equal for ratio} 735 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 620 0 0 {name=RL91 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 590 0 0 {name=l11 sig_type=std_logic lab=lad91}
C {lab_pin.sym} 720 650 0 0 {name=l12 sig_type=std_logic lab=lad90}
T {unit segment, equal for ratio} 735 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 700 0 0 {name=RL90 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 670 0 0 {name=l13 sig_type=std_logic lab=lad90}
C {lab_pin.sym} 720 730 0 0 {name=l14 sig_type=std_logic lab=lad89}
T {unit segment, equal for ratio} 735 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 780 0 0 {name=RL89 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 750 0 0 {name=l15 sig_type=std_logic lab=lad89}
C {lab_pin.sym} 720 810 0 0 {name=l16 sig_type=std_logic lab=lad88}
T {unit segment, equal for ratio} 735 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 860 0 0 {name=RL88 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 830 0 0 {name=l17 sig_type=std_logic lab=lad88}
C {lab_pin.sym} 720 890 0 0 {name=l18 sig_type=std_logic lab=lad87}
T {unit segment, equal for ratio} 735 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 940 0 0 {name=RL87 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 910 0 0 {name=l19 sig_type=std_logic lab=lad87}
C {lab_pin.sym} 720 970 0 0 {name=l20 sig_type=std_logic lab=lad86}
T {unit segment, equal for ratio} 735 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1020 0 0 {name=RL86 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 990 0 0 {name=l21 sig_type=std_logic lab=lad86}
C {lab_pin.sym} 720 1050 0 0 {name=l22 sig_type=std_logic lab=lad85}
T {unit segment, equal for ratio} 735 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1100 0 0 {name=RL85 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1070 0 0 {name=l23 sig_type=std_logic lab=lad85}
C {lab_pin.sym} 720 1130 0 0 {name=l24 sig_type=std_logic lab=lad84}
T {unit segment, equal for ratio} 735 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 220 0 0 {name=RL84 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 190 0 0 {name=l25 sig_type=std_logic lab=lad84}
C {lab_pin.sym} 560 250 0 0 {name=l26 sig_type=std_logic lab=lad83}
T {unit segment, equal for ratio} 575 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 300 0 0 {name=RL83 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 270 0 0 {name=l27 sig_type=std_logic lab=lad83}
C {lab_pin.sym} 560 330 0 0 {name=l28 sig_type=std_logic lab=lad82}
T {unit segment, equal for ratio} 575 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 380 0 0 {name=RL82 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 350 0 0 {name=l29 sig_type=std_logic lab=lad82}
C {lab_pin.sym} 560 410 0 0 {name=l30 sig_type=std_logic lab=lad81}
T {unit segment, equal for ratio} 575 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 460 0 0 {name=RL81 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 430 0 0 {name=l31 sig_type=std_logic lab=lad81}
C {lab_pin.sym} 560 490 0 0 {name=l32 sig_type=std_logic lab=lad80}
T {unit segment, equal for ratio} 575 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 540 0 0 {name=RL80 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 510 0 0 {name=l33 sig_type=std_logic lab=lad80}
C {lab_pin.sym} 560 570 0 0 {name=l34 sig_type=std_logic lab=lad79}
T {unit segment, equal for ratio} 575 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 620 0 0 {name=RL79 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 590 0 0 {name=l35 sig_type=std_logic lab=lad79}
C {lab_pin.sym} 560 650 0 0 {name=l36 sig_type=std_logic lab=lad78}
T {unit segment, equal for ratio} 575 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 700 0 0 {name=RL78 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 670 0 0 {name=l37 sig_type=std_logic lab=lad78}
C {lab_pin.sym} 560 730 0 0 {name=l38 sig_type=std_logic lab=lad77}
T {unit segment, equal for ratio} 575 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 780 0 0 {name=RL77 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 750 0 0 {name=l39 sig_type=std_logic lab=lad77}
C {lab_pin.sym} 560 810 0 0 {name=l40 sig_type=std_logic lab=lad76}
T {unit segment, equal for ratio} 575 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 860 0 0 {name=RL76 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 830 0 0 {name=l41 sig_type=std_logic lab=lad76}
C {lab_pin.sym} 560 890 0 0 {name=l42 sig_type=std_logic lab=lad75}
T {unit segment, equal for ratio} 575 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 940 0 0 {name=RL75 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 910 0 0 {name=l43 sig_type=std_logic lab=lad75}
C {lab_pin.sym} 560 970 0 0 {name=l44 sig_type=std_logic lab=lad74}
T {unit segment, equal for ratio} 575 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1020 0 0 {name=RL74 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 990 0 0 {name=l45 sig_type=std_logic lab=lad74}
C {lab_pin.sym} 560 1050 0 0 {name=l46 sig_type=std_logic lab=lad73}
T {unit segment, equal for ratio} 575 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 1100 0 0 {name=RL73 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1070 0 0 {name=l47 sig_type=std_logic lab=lad73}
C {lab_pin.sym} 560 1130 0 0 {name=l48 sig_type=std_logic lab=lad72}
T {unit segment, equal for ratio} 575 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=RL72 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 190 0 0 {name=l49 sig_type=std_logic lab=lad72}
C {lab_pin.sym} 400 250 0 0 {name=l50 sig_type=std_logic lab=lad71}
T {unit segment, equal for ratio} 415 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RL71 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l51 sig_type=std_logic lab=lad71}
C {lab_pin.sym} 400 330 0 0 {name=l52 sig_type=std_logic lab=lad70}
T {unit segment, equal for ratio} 415 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 380 0 0 {name=RL70 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 350 0 0 {name=l53 sig_type=std_logic lab=lad70}
C {lab_pin.sym} 400 410 0 0 {name=l54 sig_type=std_logic lab=lad69}
T {unit segment, equal for ratio} 415 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 460 0 0 {name=RL69 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 430 0 0 {name=l55 sig_type=std_logic lab=lad69}
C {lab_pin.sym} 400 490 0 0 {name=l56 sig_type=std_logic lab=lad68}
T {unit segment, equal for ratio} 415 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 540 0 0 {name=RL68 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 510 0 0 {name=l57 sig_type=std_logic lab=lad68}
C {lab_pin.sym} 400 570 0 0 {name=l58 sig_type=std_logic lab=lad67}
T {unit segment, equal for ratio} 415 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 620 0 0 {name=RL67 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 590 0 0 {name=l59 sig_type=std_logic lab=lad67}
C {lab_pin.sym} 400 650 0 0 {name=l60 sig_type=std_logic lab=lad66}
T {unit segment, equal for ratio} 415 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=RL66 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 670 0 0 {name=l61 sig_type=std_logic lab=lad66}
C {lab_pin.sym} 400 730 0 0 {name=l62 sig_type=std_logic lab=lad65}
T {unit segment, equal for ratio} 415 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 780 0 0 {name=RL65 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 750 0 0 {name=l63 sig_type=std_logic lab=lad65}
C {lab_pin.sym} 400 810 0 0 {name=l64 sig_type=std_logic lab=lad64}
T {unit segment, equal for ratio} 415 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 860 0 0 {name=RL64 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 830 0 0 {name=l65 sig_type=std_logic lab=lad64}
C {lab_pin.sym} 400 890 0 0 {name=l66 sig_type=std_logic lab=lad63}
T {unit segment, equal for ratio} 415 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 940 0 0 {name=RL63 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 910 0 0 {name=l67 sig_type=std_logic lab=lad63}
C {lab_pin.sym} 400 970 0 0 {name=l68 sig_type=std_logic lab=lad62}
T {unit segment, equal for ratio} 415 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1020 0 0 {name=RL62 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 990 0 0 {name=l69 sig_type=std_logic lab=lad62}
C {lab_pin.sym} 400 1050 0 0 {name=l70 sig_type=std_logic lab=lad61}
T {unit segment, equal for ratio} 415 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=RL61 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l71 sig_type=std_logic lab=lad61}
C {lab_pin.sym} 400 1130 0 0 {name=l72 sig_type=std_logic lab=lad60}
T {unit segment, equal for ratio} 415 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 220 0 0 {name=RL60 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 190 0 0 {name=l73 sig_type=std_logic lab=lad60}
C {lab_pin.sym} 240 250 0 0 {name=l74 sig_type=std_logic lab=lad59}
T {unit segment, equal for ratio} 255 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RL59 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l75 sig_type=std_logic lab=lad59}
C {lab_pin.sym} 240 330 0 0 {name=l76 sig_type=std_logic lab=lad58}
T {unit segment, equal for ratio} 255 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 380 0 0 {name=RL58 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 350 0 0 {name=l77 sig_type=std_logic lab=lad58}
C {lab_pin.sym} 240 410 0 0 {name=l78 sig_type=std_logic lab=lad57}
T {unit segment, equal for ratio} 255 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 460 0 0 {name=RL57 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 430 0 0 {name=l79 sig_type=std_logic lab=lad57}
C {lab_pin.sym} 240 490 0 0 {name=l80 sig_type=std_logic lab=lad56}
T {unit segment, equal for ratio} 255 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 540 0 0 {name=RL56 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 510 0 0 {name=l81 sig_type=std_logic lab=lad56}
C {lab_pin.sym} 240 570 0 0 {name=l82 sig_type=std_logic lab=lad55}
T {unit segment, equal for ratio} 255 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 620 0 0 {name=RL55 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 590 0 0 {name=l83 sig_type=std_logic lab=lad55}
C {lab_pin.sym} 240 650 0 0 {name=l84 sig_type=std_logic lab=lad54}
T {unit segment, equal for ratio} 255 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 700 0 0 {name=RL54 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 670 0 0 {name=l85 sig_type=std_logic lab=lad54}
C {lab_pin.sym} 240 730 0 0 {name=l86 sig_type=std_logic lab=lad53}
T {unit segment, equal for ratio} 255 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 780 0 0 {name=RL53 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 750 0 0 {name=l87 sig_type=std_logic lab=lad53}
C {lab_pin.sym} 240 810 0 0 {name=l88 sig_type=std_logic lab=lad52}
T {unit segment, equal for ratio} 255 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 860 0 0 {name=RL52 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 830 0 0 {name=l89 sig_type=std_logic lab=lad52}
C {lab_pin.sym} 240 890 0 0 {name=l90 sig_type=std_logic lab=lad51}
T {unit segment, equal for ratio} 255 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 940 0 0 {name=RL51 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 910 0 0 {name=l91 sig_type=std_logic lab=lad51}
C {lab_pin.sym} 240 970 0 0 {name=l92 sig_type=std_logic lab=lad50}
T {unit segment, equal for ratio} 255 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1020 0 0 {name=RL50 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 990 0 0 {name=l93 sig_type=std_logic lab=lad50}
C {lab_pin.sym} 240 1050 0 0 {name=l94 sig_type=std_logic lab=lad49}
T {unit segment, equal for ratio} 255 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 240 1100 0 0 {name=RL49 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 1070 0 0 {name=l95 sig_type=std_logic lab=lad49}
C {lab_pin.sym} 240 1130 0 0 {name=l96 sig_type=std_logic lab=VLOW}
T {unit segment, equal for ratio} 255 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 220 0 0 {name=RL48 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 190 0 0 {name=l97 sig_type=std_logic lab=VLOW}
C {lab_pin.sym} 80 250 0 0 {name=l98 sig_type=std_logic lab=lad47}
T {unit segment, equal for ratio} 95 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 300 0 0 {name=RL47 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 270 0 0 {name=l99 sig_type=std_logic lab=lad47}
C {lab_pin.sym} 80 330 0 0 {name=l100 sig_type=std_logic lab=lad46}
T {unit segment, equal for ratio} 95 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 380 0 0 {name=RL46 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 350 0 0 {name=l101 sig_type=std_logic lab=lad46}
C {lab_pin.sym} 80 410 0 0 {name=l102 sig_type=std_logic lab=lad45}
T {unit segment, equal for ratio} 95 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 460 0 0 {name=RL45 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 430 0 0 {name=l103 sig_type=std_logic lab=lad45}
C {lab_pin.sym} 80 490 0 0 {name=l104 sig_type=std_logic lab=lad44}
T {unit segment, equal for ratio} 95 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 540 0 0 {name=RL44 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 510 0 0 {name=l105 sig_type=std_logic lab=lad44}
C {lab_pin.sym} 80 570 0 0 {name=l106 sig_type=std_logic lab=lad43}
T {unit segment, equal for ratio} 95 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 620 0 0 {name=RL43 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 590 0 0 {name=l107 sig_type=std_logic lab=lad43}
C {lab_pin.sym} 80 650 0 0 {name=l108 sig_type=std_logic lab=lad42}
T {unit segment, equal for ratio} 95 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 700 0 0 {name=RL42 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 670 0 0 {name=l109 sig_type=std_logic lab=lad42}
C {lab_pin.sym} 80 730 0 0 {name=l110 sig_type=std_logic lab=lad41}
T {unit segment, equal for ratio} 95 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 780 0 0 {name=RL41 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 750 0 0 {name=l111 sig_type=std_logic lab=lad41}
C {lab_pin.sym} 80 810 0 0 {name=l112 sig_type=std_logic lab=lad40}
T {unit segment, equal for ratio} 95 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 860 0 0 {name=RL40 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 830 0 0 {name=l113 sig_type=std_logic lab=lad40}
C {lab_pin.sym} 80 890 0 0 {name=l114 sig_type=std_logic lab=lad39}
T {unit segment, equal for ratio} 95 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 940 0 0 {name=RL39 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 910 0 0 {name=l115 sig_type=std_logic lab=lad39}
C {lab_pin.sym} 80 970 0 0 {name=l116 sig_type=std_logic lab=lad38}
T {unit segment, equal for ratio} 95 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 1020 0 0 {name=RL38 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 990 0 0 {name=l117 sig_type=std_logic lab=lad38}
C {lab_pin.sym} 80 1050 0 0 {name=l118 sig_type=std_logic lab=lad37}
T {unit segment, equal for ratio} 95 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 1100 0 0 {name=RL37 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 1070 0 0 {name=l119 sig_type=std_logic lab=lad37}
C {lab_pin.sym} 80 1130 0 0 {name=l120 sig_type=std_logic lab=lad36}
T {unit segment, equal for ratio} 95 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 220 0 0 {name=RL36 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 190 0 0 {name=l121 sig_type=std_logic lab=lad36}
C {lab_pin.sym} -80 250 0 0 {name=l122 sig_type=std_logic lab=lad35}
T {unit segment, equal for ratio} -65 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 300 0 0 {name=RL35 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 270 0 0 {name=l123 sig_type=std_logic lab=lad35}
C {lab_pin.sym} -80 330 0 0 {name=l124 sig_type=std_logic lab=lad34}
T {unit segment, equal for ratio} -65 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 380 0 0 {name=RL34 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 350 0 0 {name=l125 sig_type=std_logic lab=lad34}
C {lab_pin.sym} -80 410 0 0 {name=l126 sig_type=std_logic lab=lad33}
T {unit segment, equal for ratio} -65 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 460 0 0 {name=RL33 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 430 0 0 {name=l127 sig_type=std_logic lab=lad33}
C {lab_pin.sym} -80 490 0 0 {name=l128 sig_type=std_logic lab=lad32}
T {unit segment, equal for ratio} -65 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 540 0 0 {name=RL32 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 510 0 0 {name=l129 sig_type=std_logic lab=lad32}
C {lab_pin.sym} -80 570 0 0 {name=l130 sig_type=std_logic lab=vr3}
T {unit segment, equal for ratio} -65 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 620 0 0 {name=RL31 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 590 0 0 {name=l131 sig_type=std_logic lab=vr3}
C {lab_pin.sym} -80 650 0 0 {name=l132 sig_type=std_logic lab=lad30}
T {unit segment, equal for ratio} -65 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 700 0 0 {name=RL30 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 670 0 0 {name=l133 sig_type=std_logic lab=lad30}
C {lab_pin.sym} -80 730 0 0 {name=l134 sig_type=std_logic lab=lad29}
T {unit segment, equal for ratio} -65 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 780 0 0 {name=RL29 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 750 0 0 {name=l135 sig_type=std_logic lab=lad29}
C {lab_pin.sym} -80 810 0 0 {name=l136 sig_type=std_logic lab=vr2}
T {unit segment, equal for ratio} -65 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 860 0 0 {name=RL28 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 830 0 0 {name=l137 sig_type=std_logic lab=vr2}
C {lab_pin.sym} -80 890 0 0 {name=l138 sig_type=std_logic lab=lad27}
T {unit segment, equal for ratio} -65 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 940 0 0 {name=RL27 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 910 0 0 {name=l139 sig_type=std_logic lab=lad27}
C {lab_pin.sym} -80 970 0 0 {name=l140 sig_type=std_logic lab=vr1}
T {unit segment, equal for ratio} -65 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 1020 0 0 {name=RL26 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 990 0 0 {name=l141 sig_type=std_logic lab=vr1}
C {lab_pin.sym} -80 1050 0 0 {name=l142 sig_type=std_logic lab=lad25}
T {unit segment, equal for ratio} -65 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -80 1100 0 0 {name=RL25 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 1070 0 0 {name=l143 sig_type=std_logic lab=lad25}
C {lab_pin.sym} -80 1130 0 0 {name=l144 sig_type=std_logic lab=lad24}
T {unit segment, equal for ratio} -65 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 220 0 0 {name=RL24 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 190 0 0 {name=l145 sig_type=std_logic lab=lad24}
C {lab_pin.sym} -240 250 0 0 {name=l146 sig_type=std_logic lab=lad23}
T {unit segment, equal for ratio} -225 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 300 0 0 {name=RL23 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 270 0 0 {name=l147 sig_type=std_logic lab=lad23}
C {lab_pin.sym} -240 330 0 0 {name=l148 sig_type=std_logic lab=lad22}
T {unit segment, equal for ratio} -225 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 380 0 0 {name=RL22 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 350 0 0 {name=l149 sig_type=std_logic lab=lad22}
C {lab_pin.sym} -240 410 0 0 {name=l150 sig_type=std_logic lab=lad21}
T {unit segment, equal for ratio} -225 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 460 0 0 {name=RL21 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 430 0 0 {name=l151 sig_type=std_logic lab=lad21}
C {lab_pin.sym} -240 490 0 0 {name=l152 sig_type=std_logic lab=vx}
T {unit segment, equal for ratio} -225 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 540 0 0 {name=RL20 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 510 0 0 {name=l153 sig_type=std_logic lab=vx}
C {lab_pin.sym} -240 570 0 0 {name=l154 sig_type=std_logic lab=lad19}
T {unit segment, equal for ratio} -225 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 620 0 0 {name=RL19 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 590 0 0 {name=l155 sig_type=std_logic lab=lad19}
C {lab_pin.sym} -240 650 0 0 {name=l156 sig_type=std_logic lab=lad18}
T {unit segment, equal for ratio} -225 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 700 0 0 {name=RL18 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 670 0 0 {name=l157 sig_type=std_logic lab=lad18}
C {lab_pin.sym} -240 730 0 0 {name=l158 sig_type=std_logic lab=lad17}
T {unit segment, equal for ratio} -225 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 780 0 0 {name=RL17 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 750 0 0 {name=l159 sig_type=std_logic lab=lad17}
C {lab_pin.sym} -240 810 0 0 {name=l160 sig_type=std_logic lab=lad16}
T {unit segment, equal for ratio} -225 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 860 0 0 {name=RL16 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 830 0 0 {name=l161 sig_type=std_logic lab=lad16}
C {lab_pin.sym} -240 890 0 0 {name=l162 sig_type=std_logic lab=lad15}
T {unit segment, equal for ratio} -225 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 940 0 0 {name=RL15 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 910 0 0 {name=l163 sig_type=std_logic lab=lad15}
C {lab_pin.sym} -240 970 0 0 {name=l164 sig_type=std_logic lab=lad14}
T {unit segment, equal for ratio} -225 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 1020 0 0 {name=RL14 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 990 0 0 {name=l165 sig_type=std_logic lab=lad14}
C {lab_pin.sym} -240 1050 0 0 {name=l166 sig_type=std_logic lab=lad13}
T {unit segment, equal for ratio} -225 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 1100 0 0 {name=RL13 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 1070 0 0 {name=l167 sig_type=std_logic lab=lad13}
C {lab_pin.sym} -240 1130 0 0 {name=l168 sig_type=std_logic lab=lad12}
T {unit segment, equal for ratio} -225 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 220 0 0 {name=RL12 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 190 0 0 {name=l169 sig_type=std_logic lab=lad12}
C {lab_pin.sym} -400 250 0 0 {name=l170 sig_type=std_logic lab=lad11}
T {unit segment, equal for ratio} -385 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=RL11 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=l171 sig_type=std_logic lab=lad11}
C {lab_pin.sym} -400 330 0 0 {name=l172 sig_type=std_logic lab=lad10}
T {unit segment, equal for ratio} -385 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 380 0 0 {name=RL10 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 350 0 0 {name=l173 sig_type=std_logic lab=lad10}
C {lab_pin.sym} -400 410 0 0 {name=l174 sig_type=std_logic lab=lad9}
T {unit segment, equal for ratio} -385 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 460 0 0 {name=RL9 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 430 0 0 {name=l175 sig_type=std_logic lab=lad9}
C {lab_pin.sym} -400 490 0 0 {name=l176 sig_type=std_logic lab=lad8}
T {unit segment, equal for ratio} -385 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 540 0 0 {name=RL8 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 510 0 0 {name=l177 sig_type=std_logic lab=lad8}
C {lab_pin.sym} -400 570 0 0 {name=l178 sig_type=std_logic lab=lad7}
T {unit segment, equal for ratio} -385 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 620 0 0 {name=RL7 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 590 0 0 {name=l179 sig_type=std_logic lab=lad7}
C {lab_pin.sym} -400 650 0 0 {name=l180 sig_type=std_logic lab=lad6}
T {unit segment, equal for ratio} -385 610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 700 0 0 {name=RL6 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 670 0 0 {name=l181 sig_type=std_logic lab=lad6}
C {lab_pin.sym} -400 730 0 0 {name=l182 sig_type=std_logic lab=lad5}
T {unit segment, equal for ratio} -385 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 780 0 0 {name=RL5 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 750 0 0 {name=l183 sig_type=std_logic lab=lad5}
C {lab_pin.sym} -400 810 0 0 {name=l184 sig_type=std_logic lab=lad4}
T {unit segment, equal for ratio} -385 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 860 0 0 {name=RL4 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 830 0 0 {name=l185 sig_type=std_logic lab=lad4}
C {lab_pin.sym} -400 890 0 0 {name=l186 sig_type=std_logic lab=lad3}
T {unit segment, equal for ratio} -385 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 940 0 0 {name=RL3 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 910 0 0 {name=l187 sig_type=std_logic lab=lad3}
C {lab_pin.sym} -400 970 0 0 {name=l188 sig_type=std_logic lab=lad2}
T {unit segment, equal for ratio} -385 930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 1020 0 0 {name=RL2 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 990 0 0 {name=l189 sig_type=std_logic lab=lad2}
C {lab_pin.sym} -400 1050 0 0 {name=l190 sig_type=std_logic lab=lad1}
T {unit segment, equal for ratio} -385 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 1100 0 0 {name=RL1 w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 1070 0 0 {name=l191 sig_type=std_logic lab=lad1}
C {lab_pin.sym} -400 1130 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {unit segment, equal for ratio} -385 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MBR l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l193 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 420 -170 0 0 {name=l194 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 380 -200 0 1 {name=l195 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 420 -200 0 0 {name=l196 sig_type=std_logic lab=VDD12}
T {ota bias diode, fed by RB} 340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -70 0 0 {name=RB w=0.5u l=113u model=rppd body=VSS spiceprefix=X b=5 m=1}
C {lab_pin.sym} 420 -100 0 0 {name=l197 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 420 -40 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {about 2 uA, no zero-current state} 435 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MOT l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l199 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 620 -170 0 0 {name=l200 sig_type=std_logic lab=ota_s}
C {lab_pin.sym} 580 -200 0 1 {name=l201 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 620 -200 0 0 {name=l202 sig_type=std_logic lab=VDD12}
T {ota tail, 1:1 with MBR} 540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 -80 0 0 {name=MO1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 -110 0 0 {name=l203 sig_type=std_logic lab=ota_s}
C {lab_pin.sym} 550 -50 0 0 {name=l204 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 510 -80 0 1 {name=l205 sig_type=std_logic lab=vx}
C {lab_pin.sym} 550 -80 0 0 {name=l206 sig_type=std_logic lab=VDD12}
T {input, well at VDD12 for output room} 470 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -80 0 0 {name=MO2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -110 0 0 {name=l207 sig_type=std_logic lab=ota_s}
C {lab_pin.sym} 700 -50 0 0 {name=l208 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 660 -80 0 1 {name=l209 sig_type=std_logic lab=vi0}
C {lab_pin.sym} 700 -80 0 0 {name=l210 sig_type=std_logic lab=VDD12}
T {input, matched to MO1} 620 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 40 0 0 {name=MO3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 10 0 0 {name=l211 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 550 70 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 510 40 0 1 {name=l213 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 550 40 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {mirror load, L 4u} 470 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 40 0 0 {name=MO4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 10 0 0 {name=l215 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 700 70 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 40 0 1 {name=l217 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 700 40 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {mirror load, matched to MO3} 620 85 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 820 40 0 0 {name=CC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 820 10 0 0 {name=l219 sig_type=std_logic lab=REFOUT}
C {lab_pin.sym} 820 70 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {about 0.5 pF, dominant pole of the I_0 loop} 835 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -80 0 0 {name=MF l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 0 {name=l221 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 -50 0 0 {name=l222 sig_type=std_logic lab=vi0}
C {lab_pin.sym} 980 -80 0 1 {name=l223 sig_type=std_logic lab=REFGATE}
C {lab_pin.sym} 1020 -80 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {follower, wide for low V_GS and ota room} 940 -35 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 60 0 0 {name=R0 w=1u l=74.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 30 0 0 {name=l225 sig_type=std_logic lab=vi0}
C {lab_pin.sym} 1020 90 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {R_0: I_0 = V_X / R_0, about 13 uA} 1035 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP0 l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l227 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1220 -170 0 0 {name=l228 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -200 0 1 {name=l229 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -200 0 0 {name=l230 sig_type=std_logic lab=VDD12}
T {I_0 diode, 5 units} 1140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPQ l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l231 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1420 -170 0 0 {name=l232 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1380 -200 0 1 {name=l233 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -200 0 0 {name=l234 sig_type=std_logic lab=VDD12}
T {npn and divider feed, 4 units} 1340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPI l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 0 {name=l235 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1620 -170 0 0 {name=l236 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1580 -200 0 1 {name=l237 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -200 0 0 {name=l238 sig_type=std_logic lab=VDD12}
T {I_0 share, 4 units} 1540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MPT1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l239 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 1820 -170 0 0 {name=l240 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1780 -200 0 1 {name=l241 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 -200 0 0 {name=l242 sig_type=std_logic lab=VDD12}
T {tail 1: 1 of 5 units of I_0} 1740 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPT2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 0 {name=l243 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 2020 -170 0 0 {name=l244 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 1980 -200 0 1 {name=l245 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 -200 0 0 {name=l246 sig_type=std_logic lab=VDD12}
T {tail 2: 1 of 5 units of I_0} 1940 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPT3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 0 {name=l247 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 2220 -170 0 0 {name=l248 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 2180 -200 0 1 {name=l249 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2220 -200 0 0 {name=l250 sig_type=std_logic lab=VDD12}
T {tail 3: 1 of 5 units of I_0} 2140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx="1 selft=0"}
C {lab_pin.sym} 1220 70 0 0 {name=l251 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1180 100 0 1 {name=l252 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1220 130 0 0 {name=l253 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {single emitter, selft=0 for cold start} 1140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 100 0 0 {name=RD1 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l255 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1400 130 0 0 {name=l256 sig_type=std_logic lab=vt}
T {upper half, 100k leaves the npn near 7 uA} 1415 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 220 0 0 {name=RD2 w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 190 0 0 {name=l257 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1400 250 0 0 {name=l258 sig_type=std_logic lab=VSS}
T {lower half, equal to RD1} 1415 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MA1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l259 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1220 430 0 0 {name=l260 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1180 400 0 1 {name=l261 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1220 400 0 0 {name=l262 sig_type=std_logic lab=ts1}
T {pair, 10 um2 for 1.4 mV sigma} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l263 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1420 430 0 0 {name=l264 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1380 400 0 1 {name=l265 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 1420 400 0 0 {name=l266 sig_type=std_logic lab=ts1}
T {pair, matched to MA} 1340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MNA1 l=10u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l267 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1220 580 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 550 0 1 {name=l269 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1220 550 0 0 {name=l270 sig_type=std_logic lab=VSS}
T {load diode, L 10u: low gm, small offset} 1140 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=MNB1 l=10u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l271 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1420 580 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 550 0 1 {name=l273 sig_type=std_logic lab=db1}
C {lab_pin.sym} 1420 550 0 0 {name=l274 sig_type=std_logic lab=VSS}
T {load diode, matched to MNA} 1340 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MS1 l=10u w=2u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l275 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 1320 730 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 700 0 1 {name=l277 sig_type=std_logic lab=da1}
C {lab_pin.sym} 1320 700 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {copies da1 into I_COMP, 10:4} 1240 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 400 0 0 {name=MA2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 370 0 0 {name=l279 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 1640 430 0 0 {name=l280 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1600 400 0 1 {name=l281 sig_type=std_logic lab=vt}
C {lab_pin.sym} 1640 400 0 0 {name=l282 sig_type=std_logic lab=ts2}
T {pair, 10 um2 for 1.4 mV sigma} 1560 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 400 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l283 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 1840 430 0 0 {name=l284 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1800 400 0 1 {name=l285 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 1840 400 0 0 {name=l286 sig_type=std_logic lab=ts2}
T {pair, matched to MA} 1760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 550 0 0 {name=MNA2 l=10u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 520 0 0 {name=l287 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1640 580 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 550 0 1 {name=l289 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1640 550 0 0 {name=l290 sig_type=std_logic lab=VSS}
T {load diode, L 10u: low gm, small offset} 1560 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 550 0 0 {name=MNB2 l=10u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 520 0 0 {name=l291 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1840 580 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 550 0 1 {name=l293 sig_type=std_logic lab=db2}
C {lab_pin.sym} 1840 550 0 0 {name=l294 sig_type=std_logic lab=VSS}
T {load diode, matched to MNA} 1760 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 700 0 0 {name=MS2 l=10u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 670 0 0 {name=l295 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 1740 730 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 700 0 1 {name=l297 sig_type=std_logic lab=da2}
C {lab_pin.sym} 1740 700 0 0 {name=l298 sig_type=std_logic lab=VSS}
T {copies da2 into I_COMP, 7:4} 1660 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 400 0 0 {name=MA3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 370 0 0 {name=l299 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 2060 430 0 0 {name=l300 sig_type=std_logic lab=da3}
C {lab_pin.sym} 2020 400 0 1 {name=l301 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2060 400 0 0 {name=l302 sig_type=std_logic lab=ts3}
T {pair, 10 um2 for 1.4 mV sigma} 1980 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 400 0 0 {name=MB3 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 370 0 0 {name=l303 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 2260 430 0 0 {name=l304 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2220 400 0 1 {name=l305 sig_type=std_logic lab=vr3}
C {lab_pin.sym} 2260 400 0 0 {name=l306 sig_type=std_logic lab=ts3}
T {pair, matched to MA} 2180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 550 0 0 {name=MNA3 l=10u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 520 0 0 {name=l307 sig_type=std_logic lab=da3}
C {lab_pin.sym} 2060 580 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 550 0 1 {name=l309 sig_type=std_logic lab=da3}
C {lab_pin.sym} 2060 550 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {load diode, L 10u: low gm, small offset} 1980 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 550 0 0 {name=MNB3 l=10u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 520 0 0 {name=l311 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2260 580 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 550 0 1 {name=l313 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2260 550 0 0 {name=l314 sig_type=std_logic lab=VSS}
T {load diode, matched to MNA} 2180 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 700 0 0 {name=MS3 l=10u w=2u ng=1 m=14 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 670 0 0 {name=l315 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 2160 730 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 700 0 1 {name=l317 sig_type=std_logic lab=db3}
C {lab_pin.sym} 2160 700 0 0 {name=l318 sig_type=std_logic lab=VSS}
T {copies db3 into I_COMP, 14:4} 2080 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 550 0 0 {name=MNI l=5u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 520 0 0 {name=l319 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 2620 580 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 550 0 1 {name=l321 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 2620 550 0 0 {name=l322 sig_type=std_logic lab=VSS}
T {I_0 share diode, 7 units} 2540 595 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 550 0 0 {name=MS0 l=5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 520 0 0 {name=l323 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 2820 580 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 550 0 1 {name=l325 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 2820 550 0 0 {name=l326 sig_type=std_logic lab=VSS}
T {I_0 share into I_COMP, 12 units} 2740 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -450 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -480 0 0 {name=l327 sig_type=std_logic lab=vt}
C {lab_pin.sym} 400 -420 0 0 {name=l328 sig_type=std_logic lab=VSS}
T {vt to three pairs} 415 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -450 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 560 -480 0 0 {name=l329 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 560 -420 0 0 {name=l330 sig_type=std_logic lab=VSS}
T {mirror gate line} 575 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 -450 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 720 -480 0 0 {name=l331 sig_type=std_logic lab=vx}
C {lab_pin.sym} 720 -420 0 0 {name=l332 sig_type=std_logic lab=VSS}
T {tap to ota} 735 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -450 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 880 -480 0 0 {name=l333 sig_type=std_logic lab=vr1}
C {lab_pin.sym} 880 -420 0 0 {name=l334 sig_type=std_logic lab=VSS}
T {tap line} 895 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -450 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 -480 0 0 {name=l335 sig_type=std_logic lab=vr2}
C {lab_pin.sym} 1040 -420 0 0 {name=l336 sig_type=std_logic lab=VSS}
T {tap line} 1055 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -450 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -480 0 0 {name=l337 sig_type=std_logic lab=vr3}
C {lab_pin.sym} 1200 -420 0 0 {name=l338 sig_type=std_logic lab=VSS}
T {tap line} 1215 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 -450 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1360 -480 0 0 {name=l339 sig_type=std_logic lab=ICOMP}
C {lab_pin.sym} 1360 -420 0 0 {name=l340 sig_type=std_logic lab=VSS}
T {output line} 1375 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 -450 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1520 -480 0 0 {name=l341 sig_type=std_logic lab=vi0}
C {lab_pin.sym} 1520 -420 0 0 {name=l342 sig_type=std_logic lab=VSS}
T {R_0 line} 1535 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 -450 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 -480 0 0 {name=l343 sig_type=std_logic lab=vbe}
C {lab_pin.sym} 1680 -420 0 0 {name=l344 sig_type=std_logic lab=VSS}
T {npn node to divider} 1695 -460 0 0 0.2 0.2 {}
