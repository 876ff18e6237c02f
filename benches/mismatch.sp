Disquad channel mismatch testbench, 15.125 GHz at 400 mVppd
.param fin=15.125e9
.include $ROOT/benches/fixture.inc

.control
save v(inp) v(inn) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)
save v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
tran 0.25p 1.6n 0 0.5p
wrdata record.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)

* steering lines at the quad bases
wrdata lines.txt v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3)
.endc
.end
