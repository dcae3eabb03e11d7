v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=VDDH}
C {iopin.sym} -200 40 0 1 {name=p2 lab=VBG}
C {iopin.sym} -200 80 0 1 {name=p3 lab=VDD12}
C {iopin.sym} -200 120 0 1 {name=p4 lab=VSENSE}
C {iopin.sym} -200 160 0 1 {name=p5 lab=VSS}
T {bias} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=1000e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.4 V over about 510 kOhm: the 4.7 uA bias
from VDDH, no start-up needed} -40 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l_13 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 0 30 0 0 {name=l_14 sig_type=std_logic lab=nbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M1 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode of R1's current; L = 4 um
for the matching of the NMOS copies} 160 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 0 {name=l_16 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 220 30 0 0 {name=l_17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 1 {name=l_18 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 220 0 0 0 {name=l_19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of M1, 1:1, feeds the PMOS diode M3} 360 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l_21 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 420 30 0 0 {name=l_22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l_23 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 420 0 0 0 {name=l_24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide PMOS diode: VGS - VT = 0.26 V,
so the PMOS copies keep headroom} 560 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l_26 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 620 30 0 0 {name=l_27 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 580 0 0 1 {name=l_28 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 620 0 0 0 {name=l_29 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M4 w=4u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of M1 for the tail cascode's bias} 760 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l_31 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 820 30 0 0 {name=l_32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 1 {name=l_33 sig_type=std_logic lab=nbn}
C {lab_pin.sym} 820 0 0 0 {name=l_34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M5 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow diode: VSG 1.48 V biases
the cascode M10} 960 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 0 {name=l_36 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1020 30 0 0 {name=l_37 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 980 0 0 1 {name=l_38 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1020 0 0 0 {name=l_39 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M6 w=16u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of M3, feeds the NMOS cascode bias} 1160 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l_41 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 1220 30 0 0 {name=l_42 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 0 0 1 {name=l_43 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 1220 0 0 0 {name=l_44 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M7 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {stacked diode: vcas 1.32 V for M16} 1360 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 0 {name=l_46 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1420 30 0 0 {name=l_47 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1380 0 0 1 {name=l_48 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1420 0 0 0 {name=l_49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M8 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode under M7, equal size} 1560 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 0 {name=l_51 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1620 30 0 0 {name=l_52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l_53 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1620 0 0 0 {name=l_54 sig_type=std_logic lab=VSS}
T {first stage} 0 140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M9 w=32u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 x M3: the 9.6 uA tail} -40 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l_57 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 230 0 0 {name=l_58 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -20 200 0 1 {name=l_59 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 20 200 0 0 {name=l_60 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M10 w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail cascode, holds the tail
current against VDDH (line)} 160 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 0 {name=l_62 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 220 230 0 0 {name=l_63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 200 0 1 {name=l_64 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 220 200 0 0 {name=l_65 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M11 w=10u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {input pair: 34 uS at 4.8 uA,
L = 2 um for its offset} 360 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l_67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 230 0 0 {name=l_68 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 200 0 1 {name=l_69 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 420 200 0 0 {name=l_70 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M12 w=10u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {equal to M11} 560 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 0 {name=l_72 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 230 0 0 {name=l_73 sig_type=std_logic lab=o1}
C {lab_pin.sym} 580 200 0 1 {name=l_74 sig_type=std_logic lab=VSENSE}
C {lab_pin.sym} 620 200 0 0 {name=l_75 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=M13 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode load, L = 4 um for matching} 760 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 0 {name=l_77 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 230 0 0 {name=l_78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 1 {name=l_79 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 200 0 0 {name=l_80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M14 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {diode load, equal to M13} 960 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l_82 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1020 230 0 0 {name=l_83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 1 {name=l_84 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1020 200 0 0 {name=l_85 sig_type=std_logic lab=VSS}
T {second stage} 0 340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M15 w=4u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 x M14: the second stage's 9.6 uA} -40 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l_88 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 430 0 0 {name=l_89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 1 {name=l_90 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 400 0 0 {name=l_91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M16 w=4u l=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode on M15, raises the
second stage's gain} 160 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 0 {name=l_93 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 430 0 0 {name=l_94 sig_type=std_logic lab=n3}
C {lab_pin.sym} 180 400 0 1 {name=l_95 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 400 0 0 {name=l_96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=M17 w=32u l=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 x M3: 9.6 uA load of the second stage} 360 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l_98 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 430 0 0 {name=l_99 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 400 0 1 {name=l_100 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 420 400 0 0 {name=l_101 sig_type=std_logic lab=VDDH}
T {overshoot pull-up} 0 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M18 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {copy of M13: the VBG side's current} -40 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l_104 sig_type=std_logic lab=over}
C {lab_pin.sym} 20 630 0 0 {name=l_105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 1 {name=l_106 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 600 0 0 {name=l_107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M19 w=20u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.25 x M3: over falls when M18 carries
1.25 times its normal current} 160 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 570 0 0 {name=l_109 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 630 0 0 {name=l_110 sig_type=std_logic lab=over}
C {lab_pin.sym} 180 600 0 1 {name=l_111 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 220 600 0 0 {name=l_112 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M20 w=8u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pull-up of pg on overshoot; short L
for speed, off in operation} 360 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l_114 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 630 0 0 {name=l_115 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 600 0 1 {name=l_116 sig_type=std_logic lab=over}
C {lab_pin.sym} 420 600 0 0 {name=l_117 sig_type=std_logic lab=VDDH}
T {pass device} 0 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M21 w=80u l=0.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass device: 0.5 mA at VSG 1.05 V,
saturated down to VDDH 3.0 V} -40 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l_120 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 830 0 0 {name=l_121 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} -20 800 0 1 {name=l_122 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 800 0 0 {name=l_123 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C1 model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
T {Miller capacitor, 7.4 pF:
phase margin with C2} 160 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 770 0 0 {name=l_125 sig_type=std_logic lab=pg}
C {lab_pin.sym} 200 830 0 0 {name=l_126 sig_type=std_logic lab=VDD12}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C2 model=cap_cmim w=100e-6 l=100e-6 m=2 spiceprefix=X}
T {30 pF on VDD12: holds the rail
through the ring's current pulses} 360 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 770 0 0 {name=l_128 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 400 830 0 0 {name=l_129 sig_type=std_logic lab=VSS}
T {wire loads} 0 940 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {wire load of pg, estimated} -40 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=l_132 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 1030 0 0 {name=l_133 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1000 0 0 {name=C4 model=cparasitic C=50f spiceprefix=X}
T {wire load of VDD12, estimated} 160 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 970 0 0 {name=l_135 sig_type=std_logic lab=VDD12}
C {lab_pin.sym} 200 1030 0 0 {name=l_136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
T {wire load of o1, estimated} 360 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 970 0 0 {name=l_138 sig_type=std_logic lab=o1}
C {lab_pin.sym} 400 1030 0 0 {name=l_139 sig_type=std_logic lab=VSS}
T {ramp boost} 0 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M22 w=0.5u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l_142 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 20 1230 0 0 {name=l_143 sig_type=std_logic lab=ramp}
C {lab_pin.sym} -20 1200 0 1 {name=l_144 sig_type=std_logic lab=pbp}
C {lab_pin.sym} 20 1200 0 0 {name=l_145 sig_type=std_logic lab=VDDH}
T {1/32 of M3, so ramps slower than
about 0.08 V/us get no boost} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=M23 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l_147 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 220 1230 0 0 {name=l_148 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 180 1200 0 1 {name=l_149 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 220 1200 0 0 {name=l_150 sig_type=std_logic lab=VDDH}
T {one finger of M24} 160 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=M24 w=12u l=1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l_152 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 420 1230 0 0 {name=l_153 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 1200 0 1 {name=l_154 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 420 1200 0 0 {name=l_155 sig_type=std_logic lab=VDDH}
T {6 x C6 = 1.25 x C1, the current that
C1 needs while pg follows VDDH} 360 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C6 model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l_157 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 600 1230 0 0 {name=l_158 sig_type=std_logic lab=VSS}
T {1.54 pF} 560 1250 0 0 0.2 0.2 {}
