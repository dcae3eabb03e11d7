* caltide_tcgen alone: compensation current per volt of swing against temperature

vdd12 vdd12 0 {vdd}
vbp vbp 0 {vdd - 0.65}
vsink sink 0 0.75
vmeas sink icomp 0
xgen vdd12 0 icomp vbp ref ref caltide_tcgen

.control
set num_threads=1
dc temp -40 125 5
let icomp_ua_per_v = 1e6 * i(vmeas) / 0.65
meas dc icomp_cold find icomp_ua_per_v at=-40
meas dc icomp_room find icomp_ua_per_v at=25
meas dc icomp_hot find icomp_ua_per_v at=125
let shape_cold_pct = 100 * (icomp_cold / icomp_room - 1)
let shape_hot_pct = 100 * (icomp_hot / icomp_room - 1)
let icomp_room_ua_per_v = icomp_room
print icomp_room_ua_per_v shape_cold_pct shape_hot_pct
.endc

.end
