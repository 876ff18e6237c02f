* Disquad top level
.subckt disquad inp inn ckip ckin ckqp ckqn out0p out0n out1p out1n out2p out2n out3p out3n vicm vckcm vcc vss
Xbias vicm vs vrb vckcm vbn vbt vcc vss bias_mirror
Xclock ckip ckin ckqp ckqn vckcm s0 s1 s2 s3 r0 r1 r2 r3 vs vrb vbt vcc vss clock_buffer
Xcore inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss core

* output followers
Xout0p h0p out0p vbt vcc vss output_buffer
Xout0n h0n out0n vbt vcc vss output_buffer
Xout1p h1p out1p vbt vcc vss output_buffer
Xout1n h1n out1n vbt vcc vss output_buffer
Xout2p h2p out2p vbt vcc vss output_buffer
Xout2n h2n out2n vbt vcc vss output_buffer
Xout3p h3p out3p vbt vcc vss output_buffer
Xout3n h3n out3n vbt vcc vss output_buffer

* estimated wiring between blocks
* Each steering and reset line crosses the clock buffer's edge and the quad, about 100 um of Metal3.
Cw_s0 s0 vss 20f
Cw_s1 s1 vss 20f
Cw_s2 s2 vss 20f
Cw_s3 s3 vss 20f
Cw_r0 r0 vss 20f
Cw_r1 r1 vss 20f
Cw_r2 r2 vss 20f
Cw_r3 r3 vss 20f
Cw_o0p h0p vss 5f
Cw_o0n h0n vss 5f
Cw_o1p h1p vss 5f
Cw_o1n h1n vss 5f
Cw_o2p h2p vss 5f
Cw_o2n h2n vss 5f
Cw_o3p h3p vss 5f
Cw_o3n h3n vss 5f
.ends disquad
