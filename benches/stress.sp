Disquad rated-voltage testbench, clocks stopped and then running
.param fin=1e9
.include $ROOT/benches/fixture.inc

* the clocks stay at their mean for the first 0.4 ns, then ramp in
.param tclock=0.4n

.control
set filetype=binary
tran 0.5p 1.4n 0 1p
write stress.raw
.endc
.end
