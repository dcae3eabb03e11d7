caltide start-up: VDDH ramped from 0 in 5 us, code 0

.include ../spice/caltide.spice

vddh vddh 0 pwl(0 0 5u {vdd})
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
vdigital vdigital 0 1.2

xdut vddh 0 vbg t0 t1 t2 t3 t4 t5 t6 clk vdd12 caltide

* code 0 through 1 kOhm
vlow0 low 0 0
rbit0 low t0 1k
rbit1 low t1 1k
rbit2 low t2 1k
rbit3 low t3 1k
rbit4 low t4 1k
rbit5 low t5 1k
rbit6 low t6 1k

cload clk 0 100f
xload clock_buffered clk vdigital 0 sg13g2_buf_4
cbuffered clock_buffered 0 5f

* the clock bench's integration and step limit
.options method=trap

* a 12 us record: VDDH passes 90% at 4.5 us and the clock needs 16 periods after it to be read as settled,
* so a start-up of more than about 6 us fails the bench rather than passing it
.control
save v(clk) v(vdd12) v(vddh)
tran 0.2n 12u 0 0.4n
wrdata startup.txt v(clk) v(vdd12) v(vddh)
.endc
.end
