* caltide ring frequency law at a fixed tail current, -40 to 125 C

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
* the chip bandgap's output capacitance; without it the 42 uA point at 100 C at tt stopped at node vbg
cbandgap vbg 0 1p
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

iref vdd12 vbn 42u
xbias vdd12 0 vbn vbp otaout otaout caltide_rbias
xring vdd12 0 vbn vbp outp outn caltide_ring
xd2s vdd12 0 outp outn clk caltide_d2s
cclk clk 0 100f

* one kick, the bias starts from its operating point
.ic v(xring.n1p)=1.1

* the transient operating point at ff_wcs lost its way at node vbg; the rail is known, as in the clock deck
.nodeset v(vdd12)=1.2

.save v(outp) v(outn) v(vbp) v(vdd12) v(xring.n1n) v(xbias.rep)
.save @n.xring.xmd1a.nsg13_lv_pmos[ids] @n.xring.xmb1a.nsg13_lv_pmos[ids]
.save @n.xring.xmt1.nsg13_lv_nmos[vds] @n.xring.xmt1.nsg13_lv_nmos[vdss]

.control
set num_threads=1
foreach tail 42 18 22 27 60
  let tail_a = $tail * 1e-6
  alter iref dc=$&tail_a
  let f27 = 0
  let k27 = 0
  foreach celsius 27 -40 -15 5 50 75 100 125
    option temp=$celsius

    * stop after about 30 periods of the slowest corner. Gear at 0.2 ns reads f within 0.006% of a converged point,
    * as the clock bench's trapezoidal rule at 0.4 ns does, but the trapezoidal rule's transient operating point
    * failed at 60 uA and 5 C at tt and at 18 uA and -40 C at slow_cold, where gear's passes
    let stop = 3.4u * 42 / $tail
    tran 0.2n $&stop 0 0.2n
    let diff = v(outp) - v(outn)

    * two windows of 8 periods at the end of the record
    meas tran rough_a when diff=0 rise=8
    meas tran rough_b when diff=0 rise=12
    let early = stop - 18.5 * (rough_b - rough_a) / 4
    meas tran start when diff=0 rise=1 td=$&early
    meas tran middle when diff=0 rise=9 td=$&early
    meas tran finish when diff=0 rise=17 td=$&early
    let freq_mhz = 8 / (finish - middle) / 1e6
    let settle_pct = 100 * ((middle - start) / (finish - middle) - 1)

    * diode share at the low level of one ring node
    let period = (finish - middle) / 8
    let from = finish - period
    meas tran low_at min_at v(xring.n1n) from=$&from to=$&finish
    meas tran low_v min v(xring.n1n) from=$&from to=$&finish
    let share = @n.xring.xmd1a.nsg13_lv_pmos[ids] / (@n.xring.xmd1a.nsg13_lv_pmos[ids] + @n.xring.xmb1a.nsg13_lv_pmos[ids])
    meas tran diode_share find share at=$&low_at
    let headroom = @n.xring.xmt1.nsg13_lv_nmos[vds] - @n.xring.xmt1.nsg13_lv_nmos[vdss]
    meas tran ring_tail_headroom_v min headroom from=$&from to=$&finish
    meas tran vbp_v avg v(vbp) from=$&start to=$&finish
    meas tran vdd12_v avg v(vdd12) from=$&start to=$&finish
    meas tran rep_v avg v(xbias.rep) from=$&start to=$&finish
    let swing_v = vdd12_v - vbp_v
    let low_mv = 1000 * (low_v - vbp_v)
    let replica_low_mv = 1000 * (rep_v - vbp_v)
    let k = $tail / (freq_mhz * swing_v)
    if $celsius = 27
      let f27 = freq_mhz
      let k27 = k
    end
    let dev_pct = 100 * (freq_mhz / f27 - 1)
    let k_ratio = k / k27

    echo "tail_ua = $tail temp_c = $celsius"
    print freq_mhz dev_pct swing_v diode_share low_mv replica_low_mv ring_tail_headroom_v settle_pct k_ratio
    destroy all
  end
end
.endc

.end
