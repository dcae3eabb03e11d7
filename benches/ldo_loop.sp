* ldo loop gain, lightest and heavy load, loop broken at VSENSE

vddh vddh 0 {vdd}
vref vref 0 {vbg}
rref vref vbg 10k

* 20 uA load
xlight vddh vbg out_light sense_light 0 caltide_ldo
lbreak_light out_light sense_light 1k
cinject_light sense_light inject_light 1
vinject_light inject_light 0 dc 0 ac 1
rload_light out_light 0 60k
cload_light out_light 0 10p

* 1 mA load
xheavy vddh vbg out_heavy sense_heavy 0 caltide_ldo
lbreak_heavy out_heavy sense_heavy 1k
cinject_heavy sense_heavy inject_heavy 1
vinject_heavy inject_heavy 0 dc 0 ac 1
rload_heavy out_heavy 0 1.2k
cload_heavy out_heavy 0 10p

.control
op
let vdd12_v = v(out_light)
print vdd12_v
let vdd12_v = v(out_heavy)
print vdd12_v

ac dec 40 10 1g
let loop_light = -v(out_light)/v(sense_light)
let loop_heavy = -v(out_heavy)/v(sense_heavy)
let mag_light = db(loop_light)
let mag_heavy = db(loop_heavy)
let phase_light = 180/pi*cph(loop_light)
let phase_heavy = 180/pi*cph(loop_heavy)
meas ac unity_light when mag_light=0 fall=1
meas ac unity_heavy when mag_heavy=0 fall=1
meas ac phase_unity_light find phase_light at=unity_light
meas ac phase_unity_heavy find phase_heavy at=unity_heavy
meas ac invert_light when phase_light=-180
meas ac invert_heavy when phase_heavy=-180
meas ac mag_invert_light find mag_light at=invert_light
meas ac mag_invert_heavy find mag_heavy at=invert_heavy
meas ac dc_gain_light find mag_light at=10
meas ac dc_gain_heavy find mag_heavy at=10

let pm_deg = 180 + phase_unity_light
print pm_deg
let pm_deg = 180 + phase_unity_heavy
print pm_deg
let gm_db = -mag_invert_light
print gm_db
let gm_db = -mag_invert_heavy
print gm_db
let ugf_hz = unity_light
print ugf_hz
let ugf_hz = unity_heavy
print ugf_hz
let loop_dc_db = dc_gain_light
print loop_dc_db
let loop_dc_db = dc_gain_heavy
print loop_dc_db

* line regulation over VDDH 3.0 to 3.6 V
alter vddh dc=3.0
op
let low_light = v(out_light)
let low_heavy = v(out_heavy)
set low_light = $&low_light
set low_heavy = $&low_heavy
alter vddh dc=3.6
op
let line_mv_per_v = abs(v(out_light) - $low_light) / 0.6 * 1000
print line_mv_per_v
let line_mv_per_v = abs(v(out_heavy) - $low_heavy) / 0.6 * 1000
print line_mv_per_v
.endc
.end
