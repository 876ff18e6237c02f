* Disquad input transconductor
.subckt gm_stage inp inn vicm xp xn vbn vss

* input terminations, 50 ohm each to VICM
XRtp inp vicm vss rppd w=4u l=0.5u
XRtn inn vicm vss rppd w=4u l=0.5u

* Gm pair
* INP steers into XN so that a rising INP discharges the N hold node and the held output is non-inverting.
* Two Nx=2 instances per side keep the 4 mA peak well inside the model range, put re plus
* RE near 16 ohm and let the pair be drawn common-centroid.
XQp1 xn inp ep vss npn13G2 Nx=2
XQp2 xn inp ep vss npn13G2 Nx=2
XQn1 xp inn en vss npn13G2 Nx=2
XQn2 xp inn en vss npn13G2 Nx=2

* degeneration, about 140 ohm, carries signal current only
XRdeg ep en vss rppd w=2u l=0.8u

* emitter sinks, 2.8 mA each (ten 0.28 mA units of the bias mirror's reference device)
* m=10 shares one mismatch draw per side. The offset current it makes reaches all four channels,
* scaled only by each channel's window width.
XMsp ep vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10
XMsn en vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=10
.ends gm_stage
