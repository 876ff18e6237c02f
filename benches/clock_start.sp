Disquad clock start testbench, DC input of either sign, clocks started from their mean and from a stop
.include $ROOT/benches/circuit.inc

* vlevel is the differential DC level at the input pins, a quarter of the 400 mVppd full scale
.param vlevel=0.1 tclock=0.5n

* input through 50 ohm, EMF twice the pin level, ramped in before the clocks start
Binp einp vicm V = vlevel*min(max(time/tramp, 0), 1)
Binn einn vicm V = -vlevel*min(max(time/tramp, 0), 1)
Rsinp einp inp 50
Rsinn einn inn 50

.control
save v(inp) v(inn) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)

* The gain of a channel is the difference of its held values over the two signs, so that its
* offset, which settles on its own, drops out.
tran 0.5p 12.5n 0 1p
wrdata mean_plus.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
destroy
alterparam vlevel=-0.1
reset
tran 0.5p 12.5n 0 1p
wrdata mean_minus.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
destroy

* clocks stopped with I at its positive and Q at its negative peak, as in the stress bench
alterparam frozen_i=1
alterparam frozen_q=-1
reset
tran 0.5p 12.5n 0 1p
wrdata frozen_minus.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
destroy
alterparam vlevel=0.1
reset
tran 0.5p 12.5n 0 1p
wrdata frozen_plus.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
.endc
.end
