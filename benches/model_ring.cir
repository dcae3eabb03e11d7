* caltide model block run: ring and replica bias at a fixed tail current and VDD12

vsupply supply 0 {vdd12}
rsupply supply vdd12 2
iref vdd12 vbn {tail}
xbias vdd12 0 vbn vbp otaout otaout caltide_rbias
xring vdd12 0 vbn vbp outp outn caltide_ring
xd2s vdd12 0 outp outn clk caltide_d2s

* wire loads of the top level and the clock load
xwire_vbn vbn 0 cparasitic c=25f
xwire_vbp vbp 0 cparasitic c=30f
xwire_outp outp 0 cparasitic c=15f
xwire_outn outn 0 cparasitic c=15f
cclk clk 0 120f

* one kick, the bias starts from its operating point
.ic v(xring.n1p)=1.1
