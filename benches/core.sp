Disquad core alone, held gain at the hold nodes at 1 GHz

.param fin=1e9 fclock=16e9 tramp=0.25n vpin=0.2
* line levels and swings as the clock buffer gives them at tt
.param vsteer=1.70 asteer=0.38 vreset=2.37 areset=0.35 vicm=1.30

VCC vcc 0 {vdd}
Xdut inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc 0 core

* input through 50 ohm from VICM, EMF twice the pin swing
VICM vicm 0 {vicm}
Binp einp vicm V = vpin*min(max(time/tramp, 0), 1)*sin(2*pi*fin*time)
Binn einn vicm V = -vpin*min(max(time/tramp, 0), 1)*sin(2*pi*fin*time)
Rsinp einp inp 50
Rsinn einn inn 50

* sink bias from one diode-connected unit
Ibn vcc vbn 0.28m
XMbn vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2

* steering lines S_m = cos(theta - m*90), reset line R_m in phase with S_(m-1), all through 50 ohm
Bs0 es0 0 V = vsteer + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time)
Bs1 es1 0 V = vsteer + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi/2)
Bs2 es2 0 V = vsteer + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi)
Bs3 es3 0 V = vsteer + asteer*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - 3*pi/2)
Rs0 es0 s0 50
Rs1 es1 s1 50
Rs2 es2 s2 50
Rs3 es3 s3 50
Br0 er0 0 V = vreset + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time + pi/2)
Br1 er1 0 V = vreset + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time)
Br2 er2 0 V = vreset + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi/2)
Br3 er3 0 V = vreset + areset*min(max(time/tramp, 0), 1)*cos(2*pi*fclock*time - pi)
Rr0 er0 r0 50
Rr1 er1 r1 50
Rr2 er2 r2 50
Rr3 er3 r3 50

* each hold node drives an output follower like spice/output_buffer.sp into the sub-ADC load
.subckt follower_load in vcc vss
XRc vcc col vss rppd w=4u l=4.44u
XCc vcc col cap_cmim w=25.8u l=25.8u
XQ1 col in out vss npn13G2 Nx=1
XQ2 col in out vss npn13G2 Nx=1
XQ3 col in out vss npn13G2 Nx=1
XQ4 col in out vss npn13G2 Nx=1
XQ5 col in out vss npn13G2 Nx=1
XQ6 col in out vss npn13G2 Nx=1
XQ7 col in out vss npn13G2 Nx=1
XQ8 col in out vss npn13G2 Nx=1
Isink out vss 2m
XCpin out vss cap_cmim w=4.4u l=4.4u
XRsw out adc vss rppd w=2u l=0.5u
XCs adc vss cap_cmim w=5.72u l=5.72u
.ends follower_load
Xl0p h0p vcc 0 follower_load
Xl0n h0n vcc 0 follower_load
Xl1p h1p vcc 0 follower_load
Xl1n h1n vcc 0 follower_load
Xl2p h2p vcc 0 follower_load
Xl2n h2n vcc 0 follower_load
Xl3p h3p vcc 0 follower_load
Xl3n h3n vcc 0 follower_load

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
