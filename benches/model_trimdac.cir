* caltide model block run: trim dac fed by the generator at a fixed swing, loaded by the replica bias, every code
* in one sweep. The dac's input diode is 288 fingers below code 64 and 220 above, so I_COMP's node sits at another
* voltage in each half; the table carries what the generator gives there

vddh vddh 0 {vddh}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

vswing vdd12 vbp_held {swing}
xgen vdd12 0 icomp vbp_held ref ref caltide_tcgen
xwire_icomp icomp 0 cparasitic c=10f
vcomp icomp_dac icomp 0
xdac vdd12 0 icomp_dac iref_dac trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
vref iref_dac vbn 0
xbias vdd12 0 vbn vbp sink sink caltide_rbias
xwire_vbn vbn 0 cparasitic c=25f

* the sweep source counts the codes, and each bit ramps to the next code's bit over a whole count,
* because a bit that drops at once sends the operating point back to gmin stepping
.func bitof(n, d) {floor(n / d) - 2 * floor(n / (2 * d))}
.func ramp(n, d) {(1 - (n - floor(n))) * bitof(floor(n), d) + (n - floor(n)) * bitof(floor(n) + 1, d)}
vcount count 0 0
bcode0 code0 0 v = 1.2 * ramp(v(count), 1)
bcode1 code1 0 v = 1.2 * ramp(v(count), 2)
bcode2 code2 0 v = 1.2 * ramp(v(count), 4)
bcode3 code3 0 v = 1.2 * ramp(v(count), 8)
bcode4 code4 0 v = 1.2 * ramp(v(count), 16)
bcode5 code5 0 v = 1.2 * ramp(v(count), 32)
bcode6 code6 0 v = 1.2 * ramp(v(count), 64)
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k
rcode5 code5 trim5 1k
rcode6 code6 trim6 1k

* the operating point at 27 C can fail to converge from zero with the generator in place; the rail is known
.nodeset v(vdd12)=1.2
