Disquad demux testbench, 1 GHz at 400 mVppd
.param fin=1e9
.include $ROOT/benches/fixture.inc

.control
save v(inp) v(inn) v(vcc) i(VCC) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)
save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
save v(vicm) v(xdut.vs) v(xdut.vrb)

* bases and collectors of the signal-path HBTs, for their forward Vbc
save v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3)
save v(xdut.h0p) v(xdut.h0n) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n) v(xdut.h3p) v(xdut.h3n)
save v(xdut.xout0p.col) v(xdut.xout0n.col) v(xdut.xout1p.col) v(xdut.xout1n.col)
save v(xdut.xout2p.col) v(xdut.xout2n.col) v(xdut.xout3p.col) v(xdut.xout3n.col)

* one period past the last read, so that every read sees the next reset
tran 0.25p 1.6625n 0 0.5p

let vin = v(inp) - v(inn)
let d0 = v(adc0p) - v(adc0n)
let d1 = v(adc1p) - v(adc1n)
let d2 = v(adc2p) - v(adc2n)
let d3 = v(adc3p) - v(adc3n)
wrdata record.txt vin d0 d1 d2 d3

* output pins at the DUT, for the held common mode
wrdata pins.txt v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)

* sub-ADC capacitors, for the hold window after each read
wrdata adc.txt v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)

* every saved vector, for the forward Vbc
set filetype=binary
write junctions.raw

* supply power over the 16-sample record
let supply = -v(vcc)*i(VCC)
meas tran supply_w avg supply from=0.5625n to=1.5625n
let power_mw = 1000*supply_w
print power_mw

* stacked levels over the record
meas tran vicm_v avg v(vicm) from=0.5625n to=1.5625n
meas tran vs_v avg v(xdut.vs) from=0.5625n to=1.5625n
meas tran vrb_v avg v(xdut.vrb) from=0.5625n to=1.5625n
.endc
.end
