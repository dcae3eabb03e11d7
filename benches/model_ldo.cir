* caltide model block run: the regulator alone, loaded with the macro's current

vddh vddh 0 {vddh}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

* about 0.44 mA, the trimmed macro at 27 C
rload vdd12 0 2.7k
