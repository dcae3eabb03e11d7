* caltide bias core power-up, VDDH ramps from 0 in 1 ms with VBG following it, code 64

vddh vddh 0 pwl(0 0 1m {vdd})
bbandgap bandgap 0 v=min(v(vddh), {vbg})
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vbp ref ref caltide_tcgen
xdac vdd12 0 icomp vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
xbias vdd12 0 vbn vbp sink sink caltide_rbias

* wire loads of the top level
xwire_icomp icomp 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=25f
xwire_vbp vbp 0 cparasitic c=30f

* code 64, the trim pins follow VDD12
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 vdd12 1k

* R_0 as drawn below the offset tap, two rppd segments of 11.16 um, at 0.1 V: the extracted generator's own
* resistor segments carry no names that a probe could reach
vr0copy r0copy0 0 0.1
xr0copy1 r0copy0 r0copy1 0 rppd w=1u l=11.16u m=1 b=0
xr0copy2 r0copy1 0 0 rppd w=1u l=11.16u m=1 b=0

.control
set num_threads=1
save v(vdd12) v(xgen.r0top) v(xgen.vr0) v(vbp) i(vr0copy)
op
let r0_ohm = 0.1 / abs(i(vr0copy))
set r0_ohm = "$&r0_ohm"

* nothing oscillates in the core, so a coarse step is enough
tran 1u 1.2m 0 1u

let i0 = (v(xgen.r0top) - v(xgen.vr0)) / $r0_ohm
meas tran i0_end find i0 at=1.2m
meas tran vdd12_end find v(vdd12) at=1.2m
meas tran vbp_end find v(vbp) at=1.2m
let i0_ua = 1e6 * i0_end
let vdd12_final_v = vdd12_end
let vbp_final_v = vbp_end
print i0_ua vdd12_final_v vbp_final_v
.endc

.end
