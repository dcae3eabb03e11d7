* ldo power-up, VDDH ramps with 0.5 mA and 20 uA loads

* 5 us ramp, reference present from the start
vddh_fixed vddh_fixed 0 pwl(0 0 5u {vdd})
vref_fixed vref_fixed 0 {vbg}
rref_fixed vref_fixed vbg_fixed 10k
xfixed vddh_fixed vbg_fixed out_fixed out_fixed 0 caltide_ldo
rload_fixed out_fixed 0 2.4k

* 5 us ramp, reference following VDDH
vddh_follow vddh_follow 0 pwl(0 0 5u {vdd})
bref_follow vref_follow 0 v=min(v(vddh_follow), {vbg})
rref_follow vref_follow vbg_follow 10k
xfollow vddh_follow vbg_follow out_follow out_follow 0 caltide_ldo
rload_follow out_follow 0 2.4k

* 5 us ramp, reference present, 20 uA load
vddh_light vddh_light 0 pwl(0 0 5u {vdd})
vref_light vref_light 0 {vbg}
rref_light vref_light vbg_light 10k
xlight vddh_light vbg_light out_light out_light 0 caltide_ldo
rload_light out_light 0 60k

* 1 ms ramp, reference following VDDH
vddh_slow vddh_slow 0 pwl(0 0 1m {vdd})
bref_slow vref_slow 0 v=min(v(vddh_slow), {vbg})
rref_slow vref_slow vbg_slow 10k
xslow vddh_slow vbg_slow out_slow out_slow 0 caltide_ldo
rload_slow out_slow 0 2.4k

.control
save v(out_fixed) v(out_follow) v(out_light) v(out_slow)
tran 5n 20u
meas tran peak_fixed max v(out_fixed)
meas tran peak_follow max v(out_follow)
meas tran end_fixed find v(out_fixed) at=20u
meas tran end_follow find v(out_follow) at=20u
meas tran peak_light max v(out_light)
meas tran end_light find v(out_light) at=20u
let vdd12_peak_v = peak_fixed
print vdd12_peak_v
let vdd12_peak_v = peak_follow
print vdd12_peak_v
let vdd12_final_v = end_fixed
print vdd12_final_v
let vdd12_final_v = end_follow
print vdd12_final_v
let vdd12_light_peak_v = peak_light
print vdd12_light_peak_v
let vdd12_final_v = end_light
print vdd12_final_v

tran 200n 1.2m
meas tran peak_slow max v(out_slow)
meas tran end_slow find v(out_slow) at=1.2m
let vdd12_peak_v = peak_slow
print vdd12_peak_v
let vdd12_final_v = end_slow
print vdd12_final_v
.endc
.end
