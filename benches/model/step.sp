Disquad model, held response to DC input steps
.include $ROOT/benches/circuit.inc

* The pins sit at zero for four periods, at +vstep for six and at -vstep for six. Each 2 ps edge
* falls near the middle of one of channel 0's windows, about 18 ps after its centre at the clock
* pins, and only that window holds part of both levels.
.param vstep=0.05 tedge=2p tup=829p tdown=1204p

* input through 50 ohm, EMF twice the pin level
Binp einp vicm V = vstep*(min(max((time-tup)/tedge, 0), 1) - 2*min(max((time-tdown)/tedge, 0), 1))
Binn einn vicm V = -vstep*(min(max((time-tup)/tedge, 0), 1) - 2*min(max((time-tdown)/tedge, 0), 1))
Rsinp einp inp 50
Rsinn einn inn 50

.control
save v(inp) v(inn) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)
save v(xdut.h0p) v(xdut.h0n) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n) v(xdut.h3p) v(xdut.h3n)
tran 0.25p 1.6n 0 0.5p
wrdata step.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
wrdata nodes.txt v(inp)-v(inn) v(xdut.h0p)-v(xdut.h0n) v(xdut.h1p)-v(xdut.h1n) v(xdut.h2p)-v(xdut.h2n) v(xdut.h3p)-v(xdut.h3n)
.endc
.end
