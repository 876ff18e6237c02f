* output_buffer testbench: held-step settling into the sub-ADC load
.include kit_tt.inc
.include ../../spice/bias_mirror.sp
.include ../../spice/output_buffer.sp

* reset level of the hold node; use 1.90 at slow_cold and 2.33 at fast_hot
.param vtop={vdd-0.45}

Vcc vcc 0 {vdd}
Vccd vccd 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror

* hold node model
* Reset is a conductance to vtop, the window a current pulse of 1.68, 3.92 or 2.8 mA
* (0.105, 0.245 or 0.175 V on 250 fF). Nothing drives the node during the hold.
Ch in 0 250f
Brst 0 in I = V(rst)*({vtop}-V(in))/10
Vrst rst 0 PWL(0 1 99p 1 100p 0
+ 140.8p 0 141.8p 1 161.5p 1 162.5p 0
+ 203.3p 0 204.3p 1 224p 1 225p 0
+ 265.8p 0 266.8p 1 286.5p 1 287.5p 0
+ 328.3p 0 329.3p 1 349p 1 350p 0
+ 390.8p 0 391.8p 1 411.5p 1 412.5p 0
+ 453.3p 0 454.3p 1 474p 1 475p 0
+ 515.8p 0 516.8p 1 536.5p 1 537.5p 0)
Iwin in 0 PWL(0 0 100p 0 101p 2.8m 114.625p 2.8m 115.625p 0
+ 162.5p 0 163.5p 1.68m 177.125p 1.68m 178.125p 0
+ 225p 0 226p 3.92m 239.625p 3.92m 240.625p 0
+ 287.5p 0 288.5p 2.8m 302.125p 2.8m 303.125p 0
+ 350p 0 351p 1.68m 364.625p 1.68m 365.625p 0
+ 412.5p 0 413.5p 3.92m 427.125p 3.92m 428.125p 0
+ 475p 0 476p 2.8m 489.625p 2.8m 490.625p 0)

Xdut in out vbt vccd 0 output_buffer

* The fast_hot operating point with the hold node at 2.33 V needs a start.
.nodeset v(in)={vtop} v(out)={vtop-0.8}

* sub-ADC load
XCpin out 0 cap_cmim w=4.42u l=4.42u
XRadc out adc 0 rppd w=4u l=1.27u
XCadc adc 0 cap_cmim w=5.72u l=5.72u

* input capacitance copy at the held level
Vac inac 0 DC {vtop-0.2} AC 1
Xac inac outac vbt vcc 0 output_buffer
XCpinac outac 0 cap_cmim w=4.42u l=4.42u
XRadcac outac adcac 0 rppd w=4u l=1.27u
XCadcac adcac 0 cap_cmim w=5.72u l=5.72u

* clocks stopped: reset follower base at VCC through 2 kohm, idle channel
XRrb vcc rb 0 rppd w=0.5u l=3.6u
XQr1 vcc rb hs 0 npn13G2 Nx=1
XQr2 vcc rb hs 0 npn13G2 Nx=1
XQr3 vcc rb hs 0 npn13G2 Nx=1
XQr4 vcc rb hs 0 npn13G2 Nx=1
Chs hs 0 250f
Xstop hs outs vbt vcc 0 output_buffer
XCpins outs 0 cap_cmim w=4.42u l=4.42u

.control
save in out adc outac inac hs outs rst xdut.col xdut.es1 xstop.col i(Vccd) i(Vac)
op
let vce_stop = v(xstop.col) - v(outs)
echo "hold_stop = $&v(hs)"
echo "vce_stop = $&vce_stop"

ac lin 1 10G 10G
let cin = imag(-i(Vac))/(2*pi*10e9)
let cin = cin*1e15
echo "cin_ff = $&cin"

tran 0.1p 560p 0 0.25p
let vcef = v(xdut.col) - v(out)
let vces = v(out) - v(xdut.es1)
let vbef = v(out) - v(in)
let err = v(out) - v(adc)
meas tran vce_max max vcef from=100p to=560p
meas tran vce_sink_max max vces from=100p to=560p
meas tran vbe_rev_max max vbef from=100p to=560p
let vbcf = v(in) - v(xdut.col)
meas tran vbc_max max vbcf from=100p to=560p
meas tran pin_max max v(out) from=100p to=560p
meas tran pin_min min v(out) from=100p to=560p
meas tran icc_neg avg i(Vccd) from=100p to=537.5p
let icc = -icc_neg
echo "icc = $&icc"
meas tran in_top find v(in) at=100p
meas tran in_held find v(in) at=323.925p
meas tran out_held find v(out) at=323.925p
let dc_shift = in_held - out_held
echo "dc_shift = $&dc_shift"

* settling of the 2.8 mA step
* Reads fall 20.8 ps after each window (+160 degrees), as the sub-ADC's would.
meas tran out_start find v(out) at=287.5p
meas tran err_5 find err at=308.125p
meas tran err_read find err at=323.925p
let k_step = 1 + err_read/(out_start - out_held)
let tau_ps = 15.8/ln(err_5/err_read)
echo "k_step = $&k_step"
echo "tau_ps = $&tau_ps"

* read gain, 3.92 mA against 1.68 mA steps
meas tran out_lo1 find v(out) at=198.925p
meas tran adc_lo1 find v(adc) at=198.925p
meas tran out_hi1 find v(out) at=261.425p
meas tran adc_hi1 find v(adc) at=261.425p
meas tran out_lo2 find v(out) at=386.425p
meas tran adc_lo2 find v(adc) at=386.425p
meas tran out_hi2 find v(out) at=448.925p
meas tran adc_hi2 find v(adc) at=448.925p
let k_read1 = (adc_lo1 - adc_hi1)/(out_lo1 - out_hi1)
let k_read2 = (adc_lo2 - adc_hi2)/(out_lo2 - out_hi2)
echo "k_read = $&k_read1"
echo "k_read2 = $&k_read2"
.endc
.end
