* Disquad sampling core with ideal quadrature drives
.include kit_tt.inc
.include ../../spice/core.sp

* sine steering and reset lines at the clock buffer's typical levels and the stacked VS and VRB
* S_m = cos(theta - m*90), and R_m has the phase of S_(m-1)
Vcc vcc 0 {vdd}
Vs0 s0 0 sin(1.70 0.38 16e9 0 0 90)
Vs1 s1 0 sin(1.70 0.38 16e9 0 0 0)
Vs2 s2 0 sin(1.70 0.38 16e9 0 0 270)
Vs3 s3 0 sin(1.70 0.38 16e9 0 0 180)
Vr0 r0 0 sin(2.37 0.35 16e9 0 0 180)
Vr1 r1 0 sin(2.37 0.35 16e9 0 0 90)
Vr2 r2 0 sin(2.37 0.35 16e9 0 0 0)
Vr3 r3 0 sin(2.37 0.35 16e9 0 0 270)

* 100 mV differential DC input, bias from ideal sources
Vicm vicm 0 1.30
Vinp inp 0 1.35
Vinn inn 0 1.25
Ibn vcc vbn 0.28m
XMbn vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
* With mos_ss near 27 C the operating point of this ideal source into the diode does not
* converge from its own start, so vbn is started near its level.
.nodeset v(vbn)=0.6

Xcore inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc 0 core

.control
save v(h0p) v(h0n) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(xcore.xp) i(Vcc)
tran 0.1p 0.7n 0 0.25p

* channel m's window is centred on m*15.625 ps plus whole periods; read 28 ps after the centre
let d0 = v(h0p) - v(h0n)
let d1 = v(h1p) - v(h1n)
let d2 = v(h2p) - v(h2n)
let d3 = v(h3p) - v(h3n)
meas tran held0 find d0 at=653.3p
meas tran held1 find d1 at=668.9p
meas tran held2 find d2 at=684.5p
meas tran held3 find d3 at=637.7p
let hold_gain_db = 20*log10(held0/0.1)
print hold_gain_db

* common-mode levels of channel 0: reset peak and end of window
meas tran reset_top max v(h0p) from=600p to=625p
meas tran held_level find v(h0p) at=653.3p
meas tran xp_mean avg v(xcore.xp) from=500p to=687.5p
meas tran core_ma avg i(Vcc) from=500p to=687.5p
.endc
.end
