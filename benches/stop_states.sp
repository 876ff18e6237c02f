Disquad clocks that stop while running, in each of the four stopped states
.param fin=1e9
.include $ROOT/benches/fixture.inc

* As the stress bench's stop: the clocks start from their mean at once, blend in 25 ps into one
* state at 0.5 ns, when I is at its positive peak, and run again at 0.875 ns. A state with I at
* its negative peak therefore swings I across its whole range within the blend, as a source that
* stops at the end of its next half-cycle does.
.param tclock=0 tstop=0.5n trestart=0.875n

.control
set filetype=binary

* I at its positive, Q at its positive peak
alterparam stop_i=1
alterparam stop_q=1
reset
tran 0.5p 1.2n 0 1p
write stop_pp.raw
destroy

* I at its positive, Q at its negative peak
alterparam stop_i=1
alterparam stop_q=-1
reset
tran 0.5p 1.2n 0 1p
write stop_pm.raw
destroy

* I at its negative, Q at its positive peak
alterparam stop_i=-1
alterparam stop_q=1
reset
tran 0.5p 1.2n 0 1p
write stop_mp.raw
destroy

* I at its negative, Q at its negative peak
alterparam stop_i=-1
alterparam stop_q=-1
reset
tran 0.5p 1.2n 0 1p
write stop_mm.raw
destroy
.endc
.end
