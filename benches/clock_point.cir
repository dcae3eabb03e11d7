* the macro as the chip sees it, at one trim code

vddh vddh 0 {vddh}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
vdigital vdigital 0 1.2

xdut vddh 0 vbg t0 t1 t2 t3 t4 t5 t6 clk vdd12 caltide

* trim pins through 1 kOhm
vbit0 b0 0 {bit0 * 1.2}
vbit1 b1 0 {bit1 * 1.2}
vbit2 b2 0 {bit2 * 1.2}
vbit3 b3 0 {bit3 * 1.2}
vbit4 b4 0 {bit4 * 1.2}
vbit5 b5 0 {bit5 * 1.2}
vbit6 b6 0 {bit6 * 1.2}
rbit0 b0 t0 1k
rbit1 b1 t1 1k
rbit2 b2 t2 1k
rbit3 b3 t3 1k
rbit4 b4 t4 1k
rbit5 b5 t5 1k
rbit6 b6 t6 1k

* clock load
cload clk 0 100f
xload clock_buffered clk vdigital 0 sg13g2_buf_4
cbuffered clock_buffered 0 5f

* kick the ring off its balanced operating point
.ic v(xdut.xring.n1n)=1.1 v(xdut.xring.n1p)=0.7

* the operating point of the whole macro can fail to converge from zero at the slow corner; the rail is known
.nodeset v(vdd12)=1.2
