Disquad model, hold node capacitance and memory from an injected charge
.param fin=1e9
.include $ROOT/benches/fixture.inc
.param vpin=0

* 12.5 fC into h0p and out of h0n in the fifth period, after channel 0's window has closed and
* before its read. That holds 90 to 110 mV over the corners, against 115 to 180 mV for a
* full-scale sine, because the reset residue grows with the held value. Each pulse ramps over
* 0.5 ps at both ends, so its area is its height times tinject - 0.5 ps.
.param qinject=12.5f tinject=5p tstart=842.5p
Iinjectp 0 xdut.h0p pwl(0 0 {tstart} 0 {tstart+0.5p} {qinject/(tinject-0.5p)} {tstart+tinject-0.5p} {qinject/(tinject-0.5p)} {tstart+tinject} 0)
Iinjectn xdut.h0n 0 pwl(0 0 {tstart} 0 {tstart+0.5p} {qinject/(tinject-0.5p)} {tstart+tinject-0.5p} {qinject/(tinject-0.5p)} {tstart+tinject} 0)

.control
save v(xdut.h0p) v(xdut.h0n) v(adc0p) v(adc0n)
tran 0.25p 1.05n 0 0.5p
wrdata hold.txt v(xdut.h0p)-v(xdut.h0n) v(adc0p)-v(adc0n)
.endc
.end
