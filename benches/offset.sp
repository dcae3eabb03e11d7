* caltide compensation pair offset, generator loaded by the trim dac at code 64

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vbp ref ref caltide_tcgen
xdac vdd12 0 icomp vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac

* vbp stand-in: the replica's tail and its two load halves at the low level, where both sit at V_SG = V_SW
xtail_diode vbn vbn 0 0 sg13_lv_nmos w=24u l=3u ng=4 m=1
xtail vbp vbn 0 0 sg13_lv_nmos w=24u l=3u ng=4 m=1
xload_diode vbp vbp vdd12 vdd12 sg13_lv_pmos w=3.2u l=1u ng=1 m=1
xload_bias vbp vbp vdd12 vdd12 sg13_lv_pmos w=3.2u l=1u ng=1 m=1

* code 64
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 vdd12 1k

.control
set num_threads=1

* a fresh operating point is easier at the hot end, so the sweep runs downward
save v(xgen.vt) v(xgen.vr1) v(xgen.vr2) v(xgen.vr3) v(xgen.da1) v(xgen.db1) v(xgen.da2) v(xgen.db2) v(xgen.da3) v(xgen.db3)
dc temp 150 -60 -1

* a pair balances where its two load diodes sit at the same voltage
let load1 = v(xgen.da1) - v(xgen.db1)
let load2 = v(xgen.da2) - v(xgen.db2)
let load3 = v(xgen.da3) - v(xgen.db3)
let input1 = 1000 * (v(xgen.vt) - v(xgen.vr1))
let input2 = 1000 * (v(xgen.vt) - v(xgen.vr2))
let input3 = 1000 * (v(xgen.vt) - v(xgen.vr3))
meas dc pair1_temp_c when load1=0
meas dc pair2_temp_c when load2=0
meas dc pair3_temp_c when load3=0
meas dc pair1_mv find input1 when load1=0
meas dc pair2_mv find input2 when load2=0
meas dc pair3_mv find input3 when load3=0
.endc

.end
