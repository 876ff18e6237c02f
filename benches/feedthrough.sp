Disquad hold-phase feedthrough testbench, 20 GHz at 400 mVppd, read at the output pins
.param fin=20e9
.include $ROOT/benches/fixture.inc

.control
save v(inp) v(inn) v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
tran 0.25p 1.6n 0 0.5p
wrdata record.txt v(inp)-v(inn) v(out0p)-v(out0n) v(out1p)-v(out1n) v(out2p)-v(out2n) v(out3p)-v(out3n)
.endc
.end
