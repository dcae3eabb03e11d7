* tcgen release from the zero-current state of its reference loop

vddh vddh 0 {vdd}
vref vref 0 {vbg}
rref vref vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vlow ref ref caltide_tcgen
xdac vdd12 0 icomp iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 caltide_trimdac
xvbn iref iref 0 0 sg13_lv_nmos w=24u l=3u ng=4 m=1

* code 64
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 vdd12 1k

* bench switch holds the follower gate at 0 V through the operating point, then lets go at 1 us
vhold hold 0 pwl(0 1 1u 1 1.01u 0)
shold ref 0 hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15

.control
save v(ref) v(xgen.vi0) v(vdd12)
tran 10n 20u

* I_0 from the drop across R_0 (19.25 kOhm at typical, 27 C)
let i0 = v(xgen.vi0)/19.25k
meas tran i0_held find i0 at=0.9u
meas tran i0_end find i0 at=20u
let held_ua = 1e6*i0_held
let i0_ua = 1e6*i0_end
print held_ua
print i0_ua
.endc

.end
