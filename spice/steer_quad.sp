* Disquad four-way current-steering quad
.subckt steer_quad xp xn s0 s1 s2 s3 h0p h0n h1p h1n h2p h2n h3p h3n vss

* Each device is eight separate Nx=1 instances at 0.35 mA. More instances average the VBE
* draws, but each adds base-emitter capacitance with its own 10 % draw, and that couples every
* line's swing in its neighbours' windows into XP and XN. Beyond about eight the two cancel.

* channel 0
XQ0p1 h0p s0 xp vss npn13G2 Nx=1
XQ0p2 h0p s0 xp vss npn13G2 Nx=1
XQ0p3 h0p s0 xp vss npn13G2 Nx=1
XQ0p4 h0p s0 xp vss npn13G2 Nx=1
XQ0p5 h0p s0 xp vss npn13G2 Nx=1
XQ0p6 h0p s0 xp vss npn13G2 Nx=1
XQ0p7 h0p s0 xp vss npn13G2 Nx=1
XQ0p8 h0p s0 xp vss npn13G2 Nx=1
XQ0n1 h0n s0 xn vss npn13G2 Nx=1
XQ0n2 h0n s0 xn vss npn13G2 Nx=1
XQ0n3 h0n s0 xn vss npn13G2 Nx=1
XQ0n4 h0n s0 xn vss npn13G2 Nx=1
XQ0n5 h0n s0 xn vss npn13G2 Nx=1
XQ0n6 h0n s0 xn vss npn13G2 Nx=1
XQ0n7 h0n s0 xn vss npn13G2 Nx=1
XQ0n8 h0n s0 xn vss npn13G2 Nx=1

* channel 1
XQ1p1 h1p s1 xp vss npn13G2 Nx=1
XQ1p2 h1p s1 xp vss npn13G2 Nx=1
XQ1p3 h1p s1 xp vss npn13G2 Nx=1
XQ1p4 h1p s1 xp vss npn13G2 Nx=1
XQ1p5 h1p s1 xp vss npn13G2 Nx=1
XQ1p6 h1p s1 xp vss npn13G2 Nx=1
XQ1p7 h1p s1 xp vss npn13G2 Nx=1
XQ1p8 h1p s1 xp vss npn13G2 Nx=1
XQ1n1 h1n s1 xn vss npn13G2 Nx=1
XQ1n2 h1n s1 xn vss npn13G2 Nx=1
XQ1n3 h1n s1 xn vss npn13G2 Nx=1
XQ1n4 h1n s1 xn vss npn13G2 Nx=1
XQ1n5 h1n s1 xn vss npn13G2 Nx=1
XQ1n6 h1n s1 xn vss npn13G2 Nx=1
XQ1n7 h1n s1 xn vss npn13G2 Nx=1
XQ1n8 h1n s1 xn vss npn13G2 Nx=1

* channel 2
XQ2p1 h2p s2 xp vss npn13G2 Nx=1
XQ2p2 h2p s2 xp vss npn13G2 Nx=1
XQ2p3 h2p s2 xp vss npn13G2 Nx=1
XQ2p4 h2p s2 xp vss npn13G2 Nx=1
XQ2p5 h2p s2 xp vss npn13G2 Nx=1
XQ2p6 h2p s2 xp vss npn13G2 Nx=1
XQ2p7 h2p s2 xp vss npn13G2 Nx=1
XQ2p8 h2p s2 xp vss npn13G2 Nx=1
XQ2n1 h2n s2 xn vss npn13G2 Nx=1
XQ2n2 h2n s2 xn vss npn13G2 Nx=1
XQ2n3 h2n s2 xn vss npn13G2 Nx=1
XQ2n4 h2n s2 xn vss npn13G2 Nx=1
XQ2n5 h2n s2 xn vss npn13G2 Nx=1
XQ2n6 h2n s2 xn vss npn13G2 Nx=1
XQ2n7 h2n s2 xn vss npn13G2 Nx=1
XQ2n8 h2n s2 xn vss npn13G2 Nx=1

* channel 3
XQ3p1 h3p s3 xp vss npn13G2 Nx=1
XQ3p2 h3p s3 xp vss npn13G2 Nx=1
XQ3p3 h3p s3 xp vss npn13G2 Nx=1
XQ3p4 h3p s3 xp vss npn13G2 Nx=1
XQ3p5 h3p s3 xp vss npn13G2 Nx=1
XQ3p6 h3p s3 xp vss npn13G2 Nx=1
XQ3p7 h3p s3 xp vss npn13G2 Nx=1
XQ3p8 h3p s3 xp vss npn13G2 Nx=1
XQ3n1 h3n s3 xn vss npn13G2 Nx=1
XQ3n2 h3n s3 xn vss npn13G2 Nx=1
XQ3n3 h3n s3 xn vss npn13G2 Nx=1
XQ3n4 h3n s3 xn vss npn13G2 Nx=1
XQ3n5 h3n s3 xn vss npn13G2 Nx=1
XQ3n6 h3n s3 xn vss npn13G2 Nx=1
XQ3n7 h3n s3 xn vss npn13G2 Nx=1
XQ3n8 h3n s3 xn vss npn13G2 Nx=1
.ends steer_quad
