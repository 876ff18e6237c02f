Disquad bandwidth testbench, nine tones stepped in one transient at 400 mVppd
.include $ROOT/benches/circuit.inc

* vpin is the differential peak at the input pins (400 mVppd)
.param vpin=0.2

* None of the tones is a multiple of 8 GHz, where a channel sees DC or Nyquist. The top tones
* lie past the aggregate Nyquist rate on purpose, so the -3 dB point is bracketed at every corner.
.param f0=1e9 f1=13.125e9 f2=21.125e9 f3=25.125e9 f4=29.125e9 f5=33.125e9 f6=37.125e9 f7=41.125e9 f8=45.125e9

* Tone k is recorded from tstart + k*tstep, 19 clock periods apart. It hands over to the next tone
* thand after its record starts, 7.6 ps after the last read of its record, which leaves 2.2 clock
* periods of settling before the next record's first window opens.
.param tstart=562.5p tstep=1.1875n thand=1.04n

* cycles of the input so far, summed over the tones so that the phase never jumps at a step
.func dwell(t, k) {min(max(t - tstart - thand - (k - 1)*tstep, 0), tstep)}
.func cycles(t) {f0*min(t, tstart + thand) + f1*dwell(t, 1) + f2*dwell(t, 2) + f3*dwell(t, 3)
+ + f4*dwell(t, 4) + f5*dwell(t, 5) + f6*dwell(t, 6) + f7*dwell(t, 7) + f8*max(t - tstart - thand - 7*tstep, 0)}

* input through 50 ohm, EMF twice the pin swing
Binp einp vicm V = vpin*min(max(time/tramp, 0), 1)*sin(2*pi*cycles(time))
Binn einn vicm V = -vpin*min(max(time/tramp, 0), 1)*sin(2*pi*cycles(time))
Rsinp einp inp 50
Rsinn einn inn 50

.control
save v(inp) v(inn) v(adc0p) v(adc0n) v(adc1p) v(adc1n) v(adc2p) v(adc2n) v(adc3p) v(adc3n)
tran 0.25p 11.1n 0 0.5p
wrdata record.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
.endc
.end
