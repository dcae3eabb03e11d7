* caltide replica-bias loop gain, codes 0 and 127, loop broken between OTAOUT and SINKGATE, dac fed by the generator

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

* the dac is fed by the generator at the swing that this loop sets, as in the macro
xgen vdd12 0 icomp vbp ref ref caltide_tcgen
xtrim vdd12 0 icomp vbn t0 t1 t2 t3 t4 t5 t6 caltide_trimdac
vcode code 0 0
rt0 code t0 1k
rt1 code t1 1k
rt2 code t2 1k
rt3 code t3 1k
rt4 code t4 1k
rt5 code t5 1k
rt6 code t6 1k

xbias vdd12 0 vbn vbp otaout sinkgate caltide_rbias
xring vdd12 0 vbn vbp outp outn caltide_ring
xd2s vdd12 0 outp outn clk caltide_d2s
cclk clk 0 100f

* wire loads of the top level
xwire_icomp icomp 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=25f
xwire_vbp vbp 0 cparasitic c=30f

* middlebrook double injection at the break, one source at a time
vinject sinkgate otaout dc 0 ac 0
iinject 0 sinkgate dc 0 ac 0

* the extracted generator names nets, not devices: a copy of each pair tail (and of R_0's ota tail) outside
* the circuit, held by controlled sources at the tail's own gate, source and drain voltages, gives its vdsat
ecs cs 0 vdd12 0 1
ecg1 cg1 0 xgen.pbias 0 1
ecd1 cd1 0 xgen.ts1 0 1
ecd2 cd2 0 xgen.ts2 0 1
ecd3 cd3 0 xgen.ts3 0 1
ecg4 cg4 0 xgen.nbr 0 1
ecd4 cd4 0 xgen.ota_s 0 1
xcopy1 cd1 cg1 cs cs sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy2 cd2 cg1 cs cs sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy3 cd3 cg1 cs cs sg13_lv_pmos w=2u l=2u ng=1 m=1
xcopy4 cd4 cg4 cs cs sg13_lv_pmos w=2u l=1u ng=1 m=1

* the operating point of the bias core with the extracted generator can fail to converge from zero; the rail is known
.nodeset v(vdd12)=1.2

.control
set num_threads=1

* loop gain at the corner's temperature
foreach code 0 127
  if $code = 0
    alter vcode dc=0
  else
    alter vcode dc=1.2
  end
  op
  let iref_ua = 1e6 * @n.xbias.xmref.nsg13_lv_nmos[ids]
  echo "code = $code"
  print iref_ua

  alter vinject acmag=1
  alter iinject acmag=0
  ac dec 40 100 10g
  let voltage_gain = -v(otaout) / v(sinkgate)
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
  meas ac invert_hz when loop_phase=-180
  meas ac invert_db find loop_db at=invert_hz
  meas ac loop_dc_db find loop_db at=100
  let pm_deg = 180 + unity_phase
  let gm_db = -invert_db
  print pm_deg gm_db unity_hz invert_hz loop_dc_db
  alter iinject acmag=0
  destroy all
end

* working point at both ends of the temperature range and at 27 c, at the tail currents that the generator gives
foreach celsius -40 27 125
  option temp=$celsius
  foreach code 0 127
    if $code = 0
      alter vcode dc=0
    else
      alter vcode dc=1.2
    end
    op
    let iref_ua = 1e6 * @n.xbias.xmref.nsg13_lv_nmos[ids]
    let icomp_ua = 1e6 * (abs(@n.xtrim.xmin.nsg13_lv_pmos[ids]) + abs(@n.xtrim.xminx.nsg13_lv_pmos[ids]))
    let vbp_v = v(vbp)
    let swing_v = v(vdd12) - v(vbp)
    let diode_share = @n.xbias.xmrd.nsg13_lv_pmos[ids] / @n.xbias.xmrt.nsg13_lv_nmos[ids]
    let replica_low_mv = 1000 * (v(xbias.rep) - v(vbp))
    let vbp_copy_mv = 1000 * (v(vbp) - v(xbias.repgate))
    let ring_tail_headroom_v = @n.xring.xmt1.nsg13_lv_nmos[vds] - @n.xring.xmt1.nsg13_lv_nmos[vdss]
    let replica_tail_headroom_v = @n.xbias.xmrt.nsg13_lv_nmos[vds] - @n.xbias.xmrt.nsg13_lv_nmos[vdss]
    let ota_tail_headroom_v = abs(@n.xbias.xmo5.nsg13_lv_pmos[vds]) - abs(@n.xbias.xmo5.nsg13_lv_pmos[vdss])
    let pair1_tail_vds_v = v(vdd12) - v(xgen.ts1)
    let pair2_tail_vds_v = v(vdd12) - v(xgen.ts2)
    let pair3_tail_vds_v = v(vdd12) - v(xgen.ts3)
    let ref_ota_tail_vds_v = v(vdd12) - v(xgen.ota_s)
    let pair1_tail_headroom_v = pair1_tail_vds_v - abs(@n.xcopy1.nsg13_lv_pmos[vdss])
    let pair2_tail_headroom_v = pair2_tail_vds_v - abs(@n.xcopy2.nsg13_lv_pmos[vdss])
    let pair3_tail_headroom_v = pair3_tail_vds_v - abs(@n.xcopy3.nsg13_lv_pmos[vdss])
    let ref_ota_tail_headroom_v = ref_ota_tail_vds_v - abs(@n.xcopy4.nsg13_lv_pmos[vdss])
    echo "temp_c = $celsius code = $code"
    print icomp_ua iref_ua vbp_v swing_v diode_share replica_low_mv vbp_copy_mv
    print ring_tail_headroom_v replica_tail_headroom_v ota_tail_headroom_v
    print pair1_tail_vds_v pair2_tail_vds_v pair3_tail_vds_v ref_ota_tail_vds_v
    print pair1_tail_headroom_v pair2_tail_headroom_v pair3_tail_headroom_v ref_ota_tail_headroom_v
    destroy all
  end
end
.endc

.end
