Disquad model, hold node capacitance, read gain and memory from an injected charge
.param fin=1e9
.include $ROOT/benches/fixture.inc
.param vpin=0

* 10 fC into h0p in the fifth period, after channel 0's window has closed and before its read.
* The pulse ramps over 0.5 ps at each end, so its area is its height times tinject - 0.5 ps.
.param qinject=10f tinject=5p tstart=842.5p
Iinject 0 xdut.h0p pwl(0 0 {tstart} 0 {tstart+0.5p} {qinject/(tinject-0.5p)} {tstart+tinject-0.5p} {qinject/(tinject-0.5p)} {tstart+tinject} 0)

.control
save v(xdut.h0p) v(xdut.h0n) v(adc0p) v(adc0n)
tran 0.25p 1.05n 0 0.5p
wrdata hold.txt v(xdut.h0p)-v(xdut.h0n) v(adc0p)-v(adc0n)
.endc
.end
