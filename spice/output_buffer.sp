* Disquad output follower, one per hold node
.subckt output_buffer in out vbt vcc vss

* collector resistor, 150 ohm
* It drops about 0.45 V at 3 mA, which keeps the follower's Vce under 1.6 V with the
* clocks stopped, when the hold node sits only a small VBE under VCC.
XRc vcc col vss rppd w=4u l=2.04u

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
