* caltide generator reference loop gain, broken between REFOUT and REFGATE, code 64

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vbp refout refgate caltide_tcgen
xdac vdd12 0 icomp vbn trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
xbias vdd12 0 vbn vbp sink sink caltide_rbias

* wire loads of the top level, and the ring's gates on its bias lines
xwire_icomp icomp 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=25f
xwire_vbp vbp 0 cparasitic c=30f
cring_vbn vbn 0 1.5p
cring_vbp vbp 0 150f

* code 64
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 vdd12 1k

* middlebrook double injection at the break, one source at a time
vinject refgate refout dc 0 ac 0
iinject 0 refgate dc 0 ac 0

* R_0 as drawn below the offset tap, two rppd segments of 11.16 um, at 0.1 V: the extracted generator's own
* resistor segments carry no names that a probe could reach
vr0copy r0copy0 0 0.1
xr0copy1 r0copy0 r0copy1 0 rppd w=1u l=11.16u m=1 b=0
xr0copy2 r0copy1 0 0 rppd w=1u l=11.16u m=1 b=0

* the OTA tail as drawn (MOT), held at the extracted tail's gate, source and drain voltages, gives its vdsat
ecs cs 0 vdd12 0 1
ecg cg 0 xgen.nbr 0 1
ecd cd 0 xgen.ota_s 0 1
xtailcopy cd cg cs cs sg13_lv_pmos w=2u l=1u ng=1 m=1

* the operating point of the bias core with the extracted generator can fail to converge from zero; the rail is known
.nodeset v(vdd12)=1.2

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let i0_ua = 1e6 * (v(xgen.r0top) - v(xgen.vr0)) * abs(i(vr0copy)) / 0.1
  let vsw_v = v(vdd12) - v(vbp)
  let ota_tail_vds_v = v(vdd12) - v(xgen.ota_s)
  let ota_tail_headroom_v = ota_tail_vds_v - abs(@n.xtailcopy.nsg13_lv_pmos[vdss])
  echo "temp_c = $celsius"
  print i0_ua vsw_v ota_tail_vds_v ota_tail_headroom_v

  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 40 100 10g
  let voltage_gain = -v(refout) / v(refgate)
  set voltage_plot = $curplot

  alter vinject acmag=0
  alter iinject acmag=1
  ac dec 40 100 10g
  let current_gain = i(vinject) / (1 - i(vinject))
  let loop = ({$voltage_plot}.voltage_gain * current_gain - 1) / ({$voltage_plot}.voltage_gain + current_gain + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_phase find loop_phase at=unity_hz
  meas ac loop_dc_db find loop_db at=100
  let pm_deg = 180 + unity_phase

  * with no -180 degree crossing below 10 GHz the gain there is taken as the margin
  if vecmin(loop_phase) < -180
    meas ac invert_hz when loop_phase=-180
    meas ac invert_db find loop_db at=invert_hz
    let gm_db = -invert_db
  else
    let gm_db = -loop_db[length(loop_db) - 1]
  end
  print pm_deg gm_db unity_hz loop_dc_db
  destroy all
end
.endc

.end
