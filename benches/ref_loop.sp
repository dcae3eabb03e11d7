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

.control
set num_threads=1
foreach celsius -40 27 125
  option temp=$celsius
  op
  let i0_ua = 1e6 * (v(vdd12) - v(xgen.vr0)) / @n.xgen.xr0.nr1[r_dc]
  let vsw_v = v(vdd12) - v(vbp)
  let ota_tail_headroom_v = abs(@n.xgen.xmot.nsg13_lv_pmos[vds]) - abs(@n.xgen.xmot.nsg13_lv_pmos[vdss])
  let startup_ua = 1e6 * (abs(@n.xgen.xmkp.nsg13_lv_pmos[ids]) + abs(@n.xgen.xmkq.nsg13_lv_pmos[ids]) + abs(@n.xgen.xmki.nsg13_lv_nmos[ids]))
  echo "temp_c = $celsius"
  print i0_ua vsw_v ota_tail_headroom_v startup_ua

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
