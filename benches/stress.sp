Disquad rated-voltage testbench, clocks stopped and then running
.param fin=1e9
.include $ROOT/benches/fixture.inc

* clocks held for the first 0.4 ns, then ramped in
.param tclock=0.4n

.control
set filetype=binary

* clocks at their mean
tran 0.5p 1.4n 0 1p
write mean.raw

* A source that stops rests at a peak, not at its mean. Held there from the operating point
* on, a pair that follows a static input charges every coupling capacitor behind it. I at its
* positive and Q at its negative peak was the worst of the four stopped states (design notes).
alterparam frozen_i=1
alterparam frozen_q=-1
reset
tran 0.5p 1.4n 0 1p
write frozen.raw
.endc
.end
