* Disquad output follower, one per hold node
.subckt output_buffer in out vbt vcc vss

* collector resistor, 300 ohm
* The pin follows the stacked levels while the collector follows VCC, so Vce is largest at
* fast_hot with the clocks stopped. 0.6 V of drop keeps it under 1.6 V there. The 1 pF
* bypass holds the collector up while a reset edge recharges the sub-ADC capacitor.
XRc vcc col vss rppd w=4u l=4.44u
XCc vcc col cap_cmim w=25.8u l=25.8u

* follower
* Sixteen separate Nx=1 instances at 0.125 mA each. The held offset per unit of area draw is
* VT plus the emitter resistance drop, so a low current per instance helps as much as the
* averaging does. Their collector-base capacitance draws on the hold node now make as much
* offset as their VBE draws, so more instances would not help.
XQf1 col in out vss npn13G2 Nx=1
XQf2 col in out vss npn13G2 Nx=1
XQf3 col in out vss npn13G2 Nx=1
XQf4 col in out vss npn13G2 Nx=1
XQf5 col in out vss npn13G2 Nx=1
XQf6 col in out vss npn13G2 Nx=1
XQf7 col in out vss npn13G2 Nx=1
XQf8 col in out vss npn13G2 Nx=1
XQf9 col in out vss npn13G2 Nx=1
XQf10 col in out vss npn13G2 Nx=1
XQf11 col in out vss npn13G2 Nx=1
XQf12 col in out vss npn13G2 Nx=1
XQf13 col in out vss npn13G2 Nx=1
XQf14 col in out vss npn13G2 Nx=1
XQf15 col in out vss npn13G2 Nx=1
XQf16 col in out vss npn13G2 Nx=1

* sink, two 1 mA units on vbt
XQs1 out vbt es1 vss npn13G2 Nx=1
XRs1 es1 vss vss rppd w=1u l=0.5u
XQs2 out vbt es2 vss npn13G2 Nx=1
XRs2 es2 vss vss rppd w=1u l=0.5u
.ends output_buffer
