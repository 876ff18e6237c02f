Disquad core alone, held gain at the hold nodes at 1 GHz
.include $ROOT/spice/bias_mirror.sp
.include $ROOT/spice/output_buffer.sp

.param fin=1e9 fclock=16e9 tramp=0.25n vpin=0.2
* line swings as the clock buffer gives them at tt, about the bias mirror's VS and VRB
.param asteer=0.38 areset=0.35

VCC vcc 0 {vdd}
Xbias vicm vs vrb vckcm vbn vbt vcc 0 bias_mirror
Xdut inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc 0 core

* input through 50 ohm from VICM, EMF twice the pin swing
Binp einp vicm V = vpin*min(max(time/tramp, 0), 1)*sin(2*pi*fin*time)
Binn einn vicm V = -vpin*min(max(time/tramp, 0), 1)*sin(2*pi*fin*time)
Rsinp einp inp 50
Rsinn einn inn 50

* steering lines S_m = cos(theta - m*90), reset line R_m in phase with S_(m-1), all through 50 ohm
Bs0 es0 0 V = v(vs) + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time)
Bs1 es1 0 V = v(vs) + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi/2)
Bs2 es2 0 V = v(vs) + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi)
Bs3 es3 0 V = v(vs) + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - 3*pi/2)
Rs0 es0 s0 50
Rs1 es1 s1 50
Rs2 es2 s2 50
Rs3 es3 s3 50
Br0 er0 0 V = v(vrb) + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time + pi/2)
Br1 er1 0 V = v(vrb) + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time)
Br2 er2 0 V = v(vrb) + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi/2)
Br3 er3 0 V = v(vrb) + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi)
Rr0 er0 r0 50
Rr1 er1 r1 50
Rr2 er2 r2 50
Rr3 er3 r3 50

* each hold node drives its output follower into the sub-ADC load
.include $ROOT/benches/subadc.inc
Xo0p h0p o0p vbt vcc 0 output_buffer
Xo0n h0n o0n vbt vcc 0 output_buffer
Xo1p h1p o1p vbt vcc 0 output_buffer
Xo1n h1n o1n vbt vcc 0 output_buffer
Xo2p h2p o2p vbt vcc 0 output_buffer
Xo2n h2n o2n vbt vcc 0 output_buffer
Xo3p h3p o3p vbt vcc 0 output_buffer
Xo3n h3n o3n vbt vcc 0 output_buffer
Xa0p o0p a0p 0 subadc
Xa0n o0n a0n 0 subadc
Xa1p o1p a1p 0 subadc
Xa1n o1n a1n 0 subadc
Xa2p o2p a2p 0 subadc
Xa2n o2n a2n 0 subadc
Xa3p o3p a3p 0 subadc
Xa3n o3n a3n 0 subadc

.control
save v(inp) v(inn) v(h0p) v(h0n) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n)
tran 0.25p 1.6n 0 0.5p

let vin = v(inp) - v(inn)
let d0 = v(h0p) - v(h0n)
let d1 = v(h1p) - v(h1n)
let d2 = v(h2p) - v(h2n)
let d3 = v(h3p) - v(h3n)
wrdata record.txt vin d0 d1 d2 d3
.endc
.end
