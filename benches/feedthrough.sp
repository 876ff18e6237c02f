Disquad hold-phase feedthrough testbench, 20 GHz at 400 mVppd
.param fin=20e9
.include $ROOT/benches/fixture.inc

.control
save v(inp) v(inn) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)
tran 0.25p 1.6n 0 0.5p
wrdata record.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
.endc
.end
