* Disquad output follower, one per hold node
.subckt output_buffer in out vbt vcc vss

* collector resistor, 350 ohm
* The pin follows the stacked levels while the collector follows VCC, so Vce is largest when
* the pin is lowest. A clock that stops while it runs can leave one channel's window open for
* about 40 ps with its reset line low, which took the pin to 0.42 V and Vce to 1.63 V at
* fast_cold with 300 ohm. 0.7 V of drop keeps it under 1.6 V there and with the clocks frozen
* at fast_hot. The 1 pF bypass holds the collector up while a reset edge recharges the sub-ADC
* capacitor.
XRc vcc col vss rppd w=4u l=5.1u
XCc vcc col cap_cmim w=25.8u l=25.8u

* follower
* Eight separate Nx=1 instances at 0.25 mA each. The held offset per unit of area draw is
* VT plus the emitter resistance drop, so a low current per instance helps as much as the
* averaging does.
XQf1 col in out vss npn13G2 Nx=1
XQf2 col in out vss npn13G2 Nx=1
XQf3 col in out vss npn13G2 Nx=1
XQf4 col in out vss npn13G2 Nx=1
XQf5 col in out vss npn13G2 Nx=1
XQf6 col in out vss npn13G2 Nx=1
XQf7 col in out vss npn13G2 Nx=1
XQf8 col in out vss npn13G2 Nx=1

* sink, two 1 mA units on vbt
XQs1 out vbt es1 vss npn13G2 Nx=1
XRs1 es1 vss vss rppd w=1u l=0.5u
XQs2 out vbt es2 vss npn13G2 Nx=1
XRs2 es2 vss vss rppd w=1u l=0.5u
.ends output_buffer
