* caltide model block run: generator loaded by the trim dac at code 64, VBP held at a fixed swing below VDD12

vddh vddh 0 {vddh}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

vswing vdd12 vbp {swing}
xgen vdd12 0 icomp vbp ref ref caltide_tcgen
vcomp icomp_dac icomp 0
xdac vdd12 0 icomp_dac iref_dac trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
vref iref_dac vbn 0

* the dac's own load, the tail diode of the replica bias; its VBP output is left to itself
xbias vdd12 0 vbn vbp_own sink sink caltide_rbias

xwire_icomp icomp 0 cparasitic c=10f
xwire_vbn vbn 0 cparasitic c=25f

* code 64
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 vdd12 1k
