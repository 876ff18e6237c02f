Disquad supply swept slowly, the operating point at each VCC from 0.5 to 2.625 V
.param fin=1e9
.include $ROOT/benches/fixture.inc

* A ramp slower than every time constant of the macro passes through these operating points, so
* a device over its rating here is over it at any ramp speed. The clocks and the input sit at
* their mean, as at the start of a transient.
.control
set filetype=binary
dc VCC 0.5 2.625 0.025
write sweep.raw
.endc
.end
