* Disquad reset followers and hold capacitors
.subckt reset_hold r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss

* Eight Nx=1 followers per node share the reset peak. The held offset per unit of area draw is
* VT plus the emitter resistance drop, so eight at half the current each beat four.
* Each hold capacitor is four 31 fF MIM units (4.5 um) in the common-centroid array. The array's
* wiring (about 74 fF, 6 fF of it to the channel's other node) makes up for the smaller units,
* so the node comes to about 265 fF and the extracted gain sits near -3.4 dB at tt and -5.6 dB
* at slow_hot.

* channel 0
XQr0p1 vcc r0 h0p vss npn13G2 Nx=1
XQr0p2 vcc r0 h0p vss npn13G2 Nx=1
XQr0p3 vcc r0 h0p vss npn13G2 Nx=1
XQr0p4 vcc r0 h0p vss npn13G2 Nx=1
XQr0p5 vcc r0 h0p vss npn13G2 Nx=1
XQr0p6 vcc r0 h0p vss npn13G2 Nx=1
XQr0p7 vcc r0 h0p vss npn13G2 Nx=1
XQr0p8 vcc r0 h0p vss npn13G2 Nx=1
XCh0p1 h0p vss cap_cmim w=4.5u l=4.5u
XCh0p2 h0p vss cap_cmim w=4.5u l=4.5u
XCh0p3 h0p vss cap_cmim w=4.5u l=4.5u
XCh0p4 h0p vss cap_cmim w=4.5u l=4.5u
XQr0n1 vcc r0 h0n vss npn13G2 Nx=1
XQr0n2 vcc r0 h0n vss npn13G2 Nx=1
XQr0n3 vcc r0 h0n vss npn13G2 Nx=1
XQr0n4 vcc r0 h0n vss npn13G2 Nx=1
XQr0n5 vcc r0 h0n vss npn13G2 Nx=1
XQr0n6 vcc r0 h0n vss npn13G2 Nx=1
XQr0n7 vcc r0 h0n vss npn13G2 Nx=1
XQr0n8 vcc r0 h0n vss npn13G2 Nx=1
XCh0n1 h0n vss cap_cmim w=4.5u l=4.5u
XCh0n2 h0n vss cap_cmim w=4.5u l=4.5u
XCh0n3 h0n vss cap_cmim w=4.5u l=4.5u
XCh0n4 h0n vss cap_cmim w=4.5u l=4.5u

* channel 1
XQr1p1 vcc r1 h1p vss npn13G2 Nx=1
XQr1p2 vcc r1 h1p vss npn13G2 Nx=1
XQr1p3 vcc r1 h1p vss npn13G2 Nx=1
XQr1p4 vcc r1 h1p vss npn13G2 Nx=1
XQr1p5 vcc r1 h1p vss npn13G2 Nx=1
XQr1p6 vcc r1 h1p vss npn13G2 Nx=1
XQr1p7 vcc r1 h1p vss npn13G2 Nx=1
XQr1p8 vcc r1 h1p vss npn13G2 Nx=1
XCh1p1 h1p vss cap_cmim w=4.5u l=4.5u
XCh1p2 h1p vss cap_cmim w=4.5u l=4.5u
XCh1p3 h1p vss cap_cmim w=4.5u l=4.5u
XCh1p4 h1p vss cap_cmim w=4.5u l=4.5u
XQr1n1 vcc r1 h1n vss npn13G2 Nx=1
XQr1n2 vcc r1 h1n vss npn13G2 Nx=1
XQr1n3 vcc r1 h1n vss npn13G2 Nx=1
XQr1n4 vcc r1 h1n vss npn13G2 Nx=1
XQr1n5 vcc r1 h1n vss npn13G2 Nx=1
XQr1n6 vcc r1 h1n vss npn13G2 Nx=1
XQr1n7 vcc r1 h1n vss npn13G2 Nx=1
XQr1n8 vcc r1 h1n vss npn13G2 Nx=1
XCh1n1 h1n vss cap_cmim w=4.5u l=4.5u
XCh1n2 h1n vss cap_cmim w=4.5u l=4.5u
XCh1n3 h1n vss cap_cmim w=4.5u l=4.5u
XCh1n4 h1n vss cap_cmim w=4.5u l=4.5u

* channel 2
XQr2p1 vcc r2 h2p vss npn13G2 Nx=1
XQr2p2 vcc r2 h2p vss npn13G2 Nx=1
XQr2p3 vcc r2 h2p vss npn13G2 Nx=1
XQr2p4 vcc r2 h2p vss npn13G2 Nx=1
XQr2p5 vcc r2 h2p vss npn13G2 Nx=1
XQr2p6 vcc r2 h2p vss npn13G2 Nx=1
XQr2p7 vcc r2 h2p vss npn13G2 Nx=1
XQr2p8 vcc r2 h2p vss npn13G2 Nx=1
XCh2p1 h2p vss cap_cmim w=4.5u l=4.5u
XCh2p2 h2p vss cap_cmim w=4.5u l=4.5u
XCh2p3 h2p vss cap_cmim w=4.5u l=4.5u
XCh2p4 h2p vss cap_cmim w=4.5u l=4.5u
XQr2n1 vcc r2 h2n vss npn13G2 Nx=1
XQr2n2 vcc r2 h2n vss npn13G2 Nx=1
XQr2n3 vcc r2 h2n vss npn13G2 Nx=1
XQr2n4 vcc r2 h2n vss npn13G2 Nx=1
XQr2n5 vcc r2 h2n vss npn13G2 Nx=1
XQr2n6 vcc r2 h2n vss npn13G2 Nx=1
XQr2n7 vcc r2 h2n vss npn13G2 Nx=1
XQr2n8 vcc r2 h2n vss npn13G2 Nx=1
XCh2n1 h2n vss cap_cmim w=4.5u l=4.5u
XCh2n2 h2n vss cap_cmim w=4.5u l=4.5u
XCh2n3 h2n vss cap_cmim w=4.5u l=4.5u
XCh2n4 h2n vss cap_cmim w=4.5u l=4.5u

* channel 3
XQr3p1 vcc r3 h3p vss npn13G2 Nx=1
XQr3p2 vcc r3 h3p vss npn13G2 Nx=1
XQr3p3 vcc r3 h3p vss npn13G2 Nx=1
XQr3p4 vcc r3 h3p vss npn13G2 Nx=1
XQr3p5 vcc r3 h3p vss npn13G2 Nx=1
XQr3p6 vcc r3 h3p vss npn13G2 Nx=1
XQr3p7 vcc r3 h3p vss npn13G2 Nx=1
XQr3p8 vcc r3 h3p vss npn13G2 Nx=1
XCh3p1 h3p vss cap_cmim w=4.5u l=4.5u
XCh3p2 h3p vss cap_cmim w=4.5u l=4.5u
XCh3p3 h3p vss cap_cmim w=4.5u l=4.5u
XCh3p4 h3p vss cap_cmim w=4.5u l=4.5u
XQr3n1 vcc r3 h3n vss npn13G2 Nx=1
XQr3n2 vcc r3 h3n vss npn13G2 Nx=1
XQr3n3 vcc r3 h3n vss npn13G2 Nx=1
XQr3n4 vcc r3 h3n vss npn13G2 Nx=1
XQr3n5 vcc r3 h3n vss npn13G2 Nx=1
XQr3n6 vcc r3 h3n vss npn13G2 Nx=1
XQr3n7 vcc r3 h3n vss npn13G2 Nx=1
XQr3n8 vcc r3 h3n vss npn13G2 Nx=1
XCh3n1 h3n vss cap_cmim w=4.5u l=4.5u
XCh3n2 h3n vss cap_cmim w=4.5u l=4.5u
XCh3n3 h3n vss cap_cmim w=4.5u l=4.5u
XCh3n4 h3n vss cap_cmim w=4.5u l=4.5u
.ends reset_hold
