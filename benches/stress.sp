Disquad rated-voltage testbench, clocks stopped and then running, and stopped while running
.param fin=1e9
.include $ROOT/benches/fixture.inc

* clocks held for the first 0.1 ns, then ramped in
.param tclock=0.1n

.control
set filetype=binary

* clocks at their mean
tran 0.5p 1.0n 0 1p
write mean.raw

* A source that stops rests at a peak, not at its mean. Held there from the operating point
* on, a pair that follows a static input charges every coupling capacitor behind it. I at its
* positive and Q at its negative peak was the worst of the four stopped states (design notes).
alterparam frozen_i=1
alterparam frozen_q=-1
reset
tran 0.5p 1.0n 0 1p
write frozen.raw

* A clock that stops while it runs leaves every pair switched until the input stages rebalance,
* about 0.2 ns later, which the frozen start never shows. The clocks start from their mean at
* once and at 0.5 ns, with I at its positive peak, blend in 25 ps into I and Q at their negative
* peaks, then run again at 0.875 ns. The peaks come within 0.1 ns of the stop and of the
* restart. Channel 2 then holds its window for about 40 ps with its reset line low, and this
* stopped state left the least margin of the four at fast_cold (design notes).
alterparam frozen_i=0
alterparam frozen_q=0
alterparam tclock=0
alterparam tstop=0.5n
alterparam trestart=0.875n
alterparam stop_i=-1
alterparam stop_q=-1
reset
tran 0.5p 1.2n 0 1p
write stopped.raw
.endc
.end
