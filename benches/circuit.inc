* Disquad testbench circuit: supply, clocks and sub-ADC loads around the DUT
.include $ROOT/spice/disquad.sp

* vclock is the differential peak at each clock pair (600 mVppd). Until tclock a pair rests at
* frozen_i or frozen_q times that peak (0 is the mean, +1 or -1 a stopped source), then it blends
* into the running sine over tramp. phase_q is Q's phase error in degrees, positive when Q lags
* I by more than 90 degrees. It stands in braces in the sources because signoff sim --at only
* sweeps a parameter that it finds in braces or at the start of an expression.
* A running clock may also stop: from tstop it blends over tblend into stop_i and stop_q times
* the peak, stays there, and from trestart blends back into the running sine. The default tstop
* lies beyond every run, so the clocks never stop.
.param fclock=16e9 tramp=0.25n vclock=0.3 tclock=0 frozen_i=0 frozen_q=0 phase_q=0
.param tstop=1 trestart=2 tblend=25p stop_i=0 stop_q=0

VCC vcc 0 {vdd}
Xdut inp inn ckip ckin ckqp ckqn out0p out0n out1p out1n out2p out2n out3p out3n vicm vckcm vcc 0 disquad

* quadrature clocks, Q lags I by 90 degrees. In each source the first term is the level held
* before the start, the second the running sine and the third the level held in a stop.
Bckip eckip vckcm V = vclock*frozen_i*(1 - min(max((time-tclock)/tramp, 0), 1))
+ + vclock*min(max((time-tclock)/tramp, 0), 1)*(1 - min(max((time-tstop)/tblend, 0), 1) + min(max((time-trestart)/tblend, 0), 1))*cos(2*pi*fclock*time)
+ + vclock*stop_i*min(max((time-tclock)/tramp, 0), 1)*(min(max((time-tstop)/tblend, 0), 1) - min(max((time-trestart)/tblend, 0), 1))
Bckin eckin vckcm V = -vclock*frozen_i*(1 - min(max((time-tclock)/tramp, 0), 1))
+ - vclock*min(max((time-tclock)/tramp, 0), 1)*(1 - min(max((time-tstop)/tblend, 0), 1) + min(max((time-trestart)/tblend, 0), 1))*cos(2*pi*fclock*time)
+ - vclock*stop_i*min(max((time-tclock)/tramp, 0), 1)*(min(max((time-tstop)/tblend, 0), 1) - min(max((time-trestart)/tblend, 0), 1))
Bckqp eckqp vckcm V = vclock*frozen_q*(1 - min(max((time-tclock)/tramp, 0), 1))
+ + vclock*min(max((time-tclock)/tramp, 0), 1)*(1 - min(max((time-tstop)/tblend, 0), 1) + min(max((time-trestart)/tblend, 0), 1))*sin(2*pi*fclock*time - pi*({phase_q})/180)
+ + vclock*stop_q*min(max((time-tclock)/tramp, 0), 1)*(min(max((time-tstop)/tblend, 0), 1) - min(max((time-trestart)/tblend, 0), 1))
Bckqn eckqn vckcm V = -vclock*frozen_q*(1 - min(max((time-tclock)/tramp, 0), 1))
+ - vclock*min(max((time-tclock)/tramp, 0), 1)*(1 - min(max((time-tstop)/tblend, 0), 1) + min(max((time-trestart)/tblend, 0), 1))*sin(2*pi*fclock*time - pi*({phase_q})/180)
+ - vclock*stop_q*min(max((time-tclock)/tramp, 0), 1)*(min(max((time-tstop)/tblend, 0), 1) - min(max((time-trestart)/tblend, 0), 1))
Rsckip eckip ckip 50
Rsckin eckin ckin 50
Rsckqp eckqp ckqp 50
Rsckqn eckqn ckqn 50

* sub-ADC loads
.include $ROOT/benches/subadc.inc
Xadc0p out0p adc0p 0 subadc
Xadc0n out0n adc0n 0 subadc
Xadc1p out1p adc1p 0 subadc
Xadc1n out1n adc1n 0 subadc
Xadc2p out2p adc2p 0 subadc
Xadc2n out2n adc2n 0 subadc
Xadc3p out3p adc3p 0 subadc
Xadc3n out3n adc3n 0 subadc
