Disquad supply power per block, 1 GHz at 400 mVppd
.param fin=1e9

* The macro as in spice/disquad.sp, with each block's vcc pin on a pin of its own so that the bench
* can give every block its own supply. tests/test_power.py holds the two instance lists equal.
.subckt disquad_blocks inp inn ckip ckin ckqp ckqn out0p out0n out1p out1n out2p out2n out3p out3n vicm vckcm vcc_bias vcc_clock vcc_core vcc_out vss
Xbias vicm vs vrb vckcm vbn vbt vcc_bias vss bias_mirror
Xclock ckip ckin ckqp ckqn vckcm s0 s1 s2 s3 r0 r1 r2 r3 vs vrb vbt vcc_clock vss clock_buffer
Xcore inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc_core vss core

* output followers
Xout0p h0p out0p vbt vcc_out vss output_buffer
Xout0n h0n out0n vbt vcc_out vss output_buffer
Xout1p h1p out1p vbt vcc_out vss output_buffer
Xout1n h1n out1n vbt vcc_out vss output_buffer
Xout2p h2p out2p vbt vcc_out vss output_buffer
Xout2n h2n out2n vbt vcc_out vss output_buffer
Xout3p h3p out3p vbt vcc_out vss output_buffer
Xout3n h3n out3n vbt vcc_out vss output_buffer

* estimated wiring between blocks
Cw_s0 s0 vss 20f
Cw_s1 s1 vss 20f
Cw_s2 s2 vss 20f
Cw_s3 s3 vss 20f
Cw_r0 r0 vss 20f
Cw_r1 r1 vss 20f
Cw_r2 r2 vss 20f
Cw_r3 r3 vss 20f
Cw_o0p h0p vss 5f
Cw_o0n h0n vss 5f
Cw_o1p h1p vss 5f
Cw_o1n h1n vss 5f
Cw_o2p h2p vss 5f
Cw_o2n h2n vss 5f
Cw_o3p h3p vss 5f
Cw_o3n h3n vss 5f
.ends disquad_blocks

* The rest follows benches/circuit.inc and benches/fixture.inc line for line, with the one VCC
* source split into four. tests/test_power.py checks that every other line is here.
.param fclock=16e9 tramp=0.25n vclock=0.3 tclock=0 frozen_i=0 frozen_q=0 phase_q=0
.param tstop=1 trestart=2 tblend=25p stop_i=0 stop_q=0

* supplies, one for each block, all at {vdd}
VCC_BIAS vcc_bias 0 {vdd}
VCC_CLOCK vcc_clock 0 {vdd}
VCC_CORE vcc_core 0 {vdd}
VCC_OUT vcc_out 0 {vdd}
Xdut inp inn ckip ckin ckqp ckqn out0p out0n out1p out1n out2p out2n out3p out3n vicm vckcm vcc_bias vcc_clock vcc_core vcc_out 0 disquad_blocks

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

* input through 50 ohm, EMF twice the pin swing
.param vpin=0.2 tinput=0
Binp einp vicm V = vpin*min(max((time-tinput)/tramp, 0), 1)*sin(2*pi*fin*time)
Binn einn vicm V = -vpin*min(max((time-tinput)/tramp, 0), 1)*sin(2*pi*fin*time)
Rsinp einp inp 50
Rsinn einn inn 50

.control
save i(VCC_BIAS) i(VCC_CLOCK) i(VCC_CORE) i(VCC_OUT) v(vcc_bias) v(vcc_clock) v(vcc_core) v(vcc_out)

* the demux bench's transient, so that both take the same time steps
tran 0.25p 1.6625n 0 0.5p

* average power of each block over the demux bench's 16-sample record
let bias_mirror = -v(vcc_bias)*i(VCC_BIAS)
let clock_buffer = -v(vcc_clock)*i(VCC_CLOCK)
let core = -v(vcc_core)*i(VCC_CORE)
let output_followers = -v(vcc_out)*i(VCC_OUT)
meas tran bias_mirror_w avg bias_mirror from=0.5625n to=1.5625n
meas tran clock_buffer_w avg clock_buffer from=0.5625n to=1.5625n
meas tran core_w avg core from=0.5625n to=1.5625n
meas tran output_followers_w avg output_followers from=0.5625n to=1.5625n
let power_bias_mirror_mw = 1000*bias_mirror_w
let power_clock_buffer_mw = 1000*clock_buffer_w
let power_core_mw = 1000*core_w
let power_output_followers_mw = 1000*output_followers_w
print power_bias_mirror_mw
print power_clock_buffer_mw
print power_core_mw
print power_output_followers_mw
.endc
.end
