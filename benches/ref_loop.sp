* tcgen reference current loop gain, broken between REFOUT and REFGATE

vddh vddh 0 {vdd}
vref vref 0 {vbg}
rref vref vbg 10k
xldo vddh vbg vdd12 vdd12 0 caltide_ldo

xgen vdd12 0 icomp vlow refout refgate caltide_tcgen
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

* series voltage injection: the follower gate is a far higher impedance than the ota output
vinject refgate refout dc 0 ac 1

* the operating point at fast_hot fails from a cold guess
.nodeset v(vdd12)=1.2 v(refout)=0.5 v(refgate)=0.5 v(xgen.vi0)=0.25 v(xgen.pbias)=0.7

.control
save v(refout) v(refgate) v(xgen.vi0)
op
let vi0_mv = 1000*v(xgen.vi0)
print vi0_mv

ac dec 40 10 10g
let loop = -v(refout)/v(refgate)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let pm_deg = 180 + unity_deg
print pm_deg

* with no -180 crossing below 10 GHz the gain there is taken as the margin
if vecmin(loop_deg) < -180
  meas ac cross_hz when loop_deg=-180 fall=1
  meas ac cross_db find loop_db at=cross_hz
  let gm_db = -cross_db
else
  let gm_db = -loop_db[length(loop_db)-1]
end
print gm_db
.endc

.end
