caltide supply: frequency at VDDH 3.0, 3.3 and 3.6 V, code 64

.include ../spice/caltide.spice

vddh vddh 0 {vdd}
vbandgap bandgap 0 {vbg}
rbandgap bandgap vbg 10k
vdigital vdigital 0 1.2

xdut vddh 0 vbg t0 t1 t2 t3 t4 t5 t6 clk vdd12 caltide

* code 64 through 1 kOhm
vlow0 low 0 0
vhigh6 high 0 1.2
rbit0 low t0 1k
rbit1 low t1 1k
rbit2 low t2 1k
rbit3 low t3 1k
rbit4 low t4 1k
rbit5 low t5 1k
rbit6 high t6 1k

cload clk 0 100f
xload clock_buffered clk vdigital 0 sg13g2_buf_4
cbuffered clock_buffered 0 5f

* kick the ring off its balanced operating point
.ic v(xdut.xring.n1n)=1.1 v(xdut.xring.n1p)=0.7

.control
save v(clk) v(vdd12)
foreach supply 3.0 3.3 3.6
  alter vddh dc = $supply
  tran 0.2n 4u 0 1n
  wrdata supply_{$supply}.txt v(clk) v(vdd12)
end
.endc
.end
