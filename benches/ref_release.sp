* caltide bias core released from its zero-current state with VDD12 steady, code 64

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vbp ref ref caltide_tcgen
xdac vdd12 0 icomp vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
xbias vdd12 0 vbn vbp sink sink caltide_rbias

* wire loads of the top level
xwire_icomp icomp 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=25f
xwire_vbp vbp 0 cparasitic c=30f

* code 64
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 vdd12 1k

* bench switches hold the reference gate and VBN at 0 V and VBP at VDD12, then let go at 2 us
vhold hold 0 pwl(0 1 2u 1 2.01u 0)
shold_ref ref 0 hold 0 swhold
shold_vbn vbn 0 hold 0 swhold
shold_vbp vbp vdd12 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15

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
tran 50n 30u

let i0 = (v(xgen.r0top) - v(xgen.vr0)) / $r0_ohm
meas tran i0_held find i0 at=1.9u
meas tran i0_end find i0 at=30u
let held_ua = 1e6 * i0_held
let i0_ua = 1e6 * i0_end
print held_ua i0_ua

* time from the release to I_0 within 2% of its end value, the last entry into that band
let settled = abs(i0 / i0_end - 1) - 0.02
meas tran settled_s when settled=0 cross=last
let release_us = 1e6 * settled_s - 2
print release_us
.endc

.end
