Disquad model, Gm stage transfer and noise
.param vquad=0.85

VCC vcc 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror
Xgm inp inn vicm xp xn vbn 0 gm_stage

* collectors held one VBE under the steering lines' rest level, where the quad emitters sit
Bquad quad 0 V = v(vs) - vquad
Vxp quad xp 0
Vxn quad xn 0

* differential input through 50 ohm, an EMF of vdiff on each side gives vdiff at the pins
* The source resistors are noiseless so that the noise is the Gm stage's own.
Vdiff diff 0 0 ac 1
Binp einp vicm V = v(diff)
Binn einn vicm V = -v(diff)
Rsinp einp inp 50 noisy=0
Rsinn einn inn 50 noisy=0

* differential collector current as a voltage, 1 V per A, positive as INP rises
* INP steers into XN, so the N hold node falls faster and the held difference rises.
Hn sense 0 Vxn 1
Hp iout sense Vxp -1

.control
dc Vdiff -0.3 0.3 0.0025
wrdata gm.txt v(inp)-v(inn) v(iout)
ac dec 20 100e6 100e9
let gm_ac = mag(v(iout))/mag(v(inp)-v(inn))
wrdata gm_ac.txt gm_ac

* differential input impedance at the pins, for the return loss
let zdiff = (v(inp)-v(inn))/((v(einp)-v(inp))/50)
let zdiff_re = real(zdiff)
let zdiff_im = imag(zdiff)
wrdata input.txt zdiff_re zdiff_im
noise v(iout) Vdiff dec 20 10e6 500e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
