* caltide_tcgen alone: compensation current per volt of its reference against temperature and against VBP


* the regulator holds VDD12 at 1.2 V at every corner and crossing
vdd12 vdd12 0 1.2
vbp vbp 0 0.55
xgen vdd12 0 icomp vbp ref ref caltide_tcgen

* icomp on a copy of the trim dac's input diode at code 64
vmeas dac icomp 0
xdiode dac dac vdd12 vdd12 sg13_lv_pmos w=154u l=14u ng=220 m=1

.control
set num_threads=1

* the reference is V_SW - V_OFF, with R_0 hung from a tap 7 of 40 divider units below VDD12
set voff = 0.21

* shape at a swing of 0.65 V
alter vbp dc=0.55
dc temp -40 125 5
let icomp_ua_per_v = 1e6 * i(vmeas) / (0.65 - $voff)
meas dc icomp_cold find icomp_ua_per_v at=-40
meas dc icomp_room find icomp_ua_per_v at=25
meas dc icomp_hot find icomp_ua_per_v at=125
let shape_cold_pct = 100 * (icomp_cold / icomp_room - 1)
let shape_hot_pct = 100 * (icomp_hot / icomp_room - 1)
let icomp_room_ua_per_v = icomp_room
print icomp_room_ua_per_v shape_cold_pct shape_hot_pct
meas dc dac_node_v find v(dac) at=25
print dac_node_v

* current per volt against VBP, 40 mV about 0.55 V, the span of one corner from -40 to 125 C, and against
* ICOMP's node raised by the 45 mV that trim6 moves it
foreach celsius -40 27 125
  option temp=$celsius
  echo "temp_c = $celsius"
  dc vbp 0.53 0.57 0.04
  let per_volt = i(vmeas) / (1.2 - v(vbp) - $voff)
  let vbp_move_pct = 100 * abs(per_volt[1] / per_volt[0] - 1)
  print vbp_move_pct
  dc vmeas 0 -0.045 -0.045
  let node_move_pct = 100 * abs(i(vmeas)[1] / i(vmeas)[0] - 1)
  print node_move_pct
  destroy all
end
.endc

.end
