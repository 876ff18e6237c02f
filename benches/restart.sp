Disquad frozen restart testbench, the output pins when the clocks start from a stop
.param fin=1e9
.include $ROOT/benches/fixture.inc

* The clocks rest with I at its positive and Q at its negative peak from the operating point, as
* in the stress bench's frozen start, and ramp in from 0.1 ns. A pair that a mismatch draw
* leaves unbalanced at rest starts its line off its running level, and the pins peak within
* the first 0.5 ns of running. This transient alone is run over the mismatch samples, because
* the whole stress bench over 16 samples would cost several times as much.
.param tclock=0.1n frozen_i=1 frozen_q=-1

.control
set filetype=binary
save v(out0p) v(out0n) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n)
+ v(xdut.r0) v(xdut.r1) v(xdut.r2) v(xdut.r3)
tran 0.5p 1.0n 0 1p
write restart.raw
.endc
.end
