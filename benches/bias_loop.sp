* caltide replica-bias loop gain, codes 0 and 127, loop broken between OTAOUT and SINKGATE

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

* v_low tap stand-in, half the rail like the ladder tap
rlow_top vdd12 vlow 100k
rlow_bottom vlow 0 100k

* i_comp of 27 uA drawn from the trim dac input diode
icomp icomp 0 27u
xtrim vdd12 0 icomp vbn t0 t1 t2 t3 t4 t5 t6 caltide_trimdac
vcode code 0 0
rt0 code t0 1k
rt1 code t1 1k
rt2 code t2 1k
rt3 code t3 1k
rt4 code t4 1k
rt5 code t5 1k
rt6 code t6 1k

xbias vdd12 0 vbn vlow vbp otaout sinkgate caltide_rbias
xring vdd12 0 vbn vbp outp outn caltide_ring
xd2s vdd12 0 outp outn clk caltide_d2s
cclk clk 0 100f

* middlebrook double injection at the break, one source at a time
vinject sinkgate otaout dc 0 ac 0
iinject 0 sinkgate dc 0 ac 0

.control
set num_threads=1
foreach level 0 1.2
  alter vcode dc=$level
  op
  let iref_ua = 1e6 * @n.xbias.xmref.nsg13_lv_nmos[ids]
  let vbp_v = v(vbp)
  let diode_share = @n.xbias.xmrd.nsg13_lv_pmos[ids] / @n.xbias.xmrt.nsg13_lv_nmos[ids]
  let replica_low_mv = 1000 * (v(xbias.rep) - v(vlow))
  let vbp_copy_mv = 1000 * (v(vbp) - v(xbias.repgate))
  let ring_tail_headroom_v = @n.xring.xmt1.nsg13_lv_nmos[vds] - @n.xring.xmt1.nsg13_lv_nmos[vdss]
  let ota_tail_headroom_v = @n.xbias.xmo5.nsg13_lv_nmos[vds] - @n.xbias.xmo5.nsg13_lv_nmos[vdss]
  print iref_ua vbp_v diode_share replica_low_mv vbp_copy_mv ring_tail_headroom_v ota_tail_headroom_v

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
  destroy all
end

* working point at both ends of the temperature range, diagnostics only
foreach celsius -40 27 125
  option temp=$celsius
  foreach level 0 1.2
    alter vcode dc=$level
    op
    let vbp_v = v(vbp)
    let diode_share = @n.xbias.xmrd.nsg13_lv_pmos[ids] / @n.xbias.xmrt.nsg13_lv_nmos[ids]
    echo "temp_c = $celsius"
    print vbp_v diode_share
    destroy all
  end
end
.endc

.end
