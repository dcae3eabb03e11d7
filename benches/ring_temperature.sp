* caltide ring frequency against temperature at a fixed I_REF of 27 uA

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

* v_low tap stand-in, half the rail like the ladder tap
rlow_top vdd12 vlow 100k
rlow_bottom vlow 0 100k

iref vdd12 vbn 27u
xbias vdd12 0 vbn vlow vbp otaout otaout caltide_rbias
xring vdd12 0 vbn vbp outp outn caltide_ring
xd2s vdd12 0 outp outn clk caltide_d2s
cclk clk 0 100f

* one kick, the bias starts from its operating point
.ic v(xring.n1p)=1.1

.save v(outp) v(outn) v(vbp) v(xbias.repgate) v(vdd12)

.control
set num_threads=1
foreach celsius -40 -15 5 27 50 75 100 125
  option temp=$celsius
  tran 0.5n 5u
  let diff = v(outp) - v(outn)
  meas tran start when diff=0 rise=28
  meas tran middle when diff=0 rise=36
  meas tran finish when diff=0 rise=44
  let freq_mhz = 8 / (finish - middle) / 1e6
  let settle_pct = 100 * (1 - (middle - start) / (finish - middle))
  meas tran vbp_mean avg v(vbp) from=2u to=5u
  meas tran repgate_mean avg v(xbias.repgate) from=2u to=5u
  meas tran vdd12_mean avg v(vdd12) from=2u to=5u
  let copy_mv = 1000 * (vbp_mean - repgate_mean)
  echo "temp_c = $celsius"
  echo "freq_mhz = $&freq_mhz"
  echo "settle_pct = $&settle_pct"
  echo "vbp_copy_mv = $&copy_mv"
  echo "vdd12_v = $&vdd12_mean"
  destroy all
end
.endc

.end
