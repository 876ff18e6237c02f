* Disquad output follower, one per hold node
.subckt output_buffer in out vbt vcc vss

* collector resistor, 200 ohm
* The pin follows the stacked levels while the collector follows VCC, so Vce is largest at
* fast_hot with the clocks stopped. 0.6 V of drop keeps it under 1.6 V there. The 1 pF
* bypass holds the collector up while a reset edge recharges the sub-ADC capacitor.
XRc vcc col vss rppd w=4u l=2.87u
XCc vcc col cap_cmim w=25.8u l=25.8u

* follower
* Four separate Nx=1 instances average the per-instance VBE draw into the offset.
* At 0.75 mA each they add about 10 fF to the hold node.
XQf1 col in out vss npn13G2 Nx=1
XQf2 col in out vss npn13G2 Nx=1
XQf3 col in out vss npn13G2 Nx=1
XQf4 col in out vss npn13G2 Nx=1

* sink, three 1 mA units on vbt
XQs1 out vbt es1 vss npn13G2 Nx=1
XRs1 es1 vss vss rppd w=1u l=0.5u
XQs2 out vbt es2 vss npn13G2 Nx=1
XRs2 es2 vss vss rppd w=1u l=0.5u
XQs3 out vbt es3 vss npn13G2 Nx=1
XRs3 es3 vss vss rppd w=1u l=0.5u
.ends output_buffer
