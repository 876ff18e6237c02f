* Disquad sampling core, the drawn block
.include gm_stage.sp
.include steer_quad.sp
.include reset_hold.sp

.subckt core inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss
Xgm inp inn vicm xp xn vbn vss gm_stage
Xquad xp xn s0 s1 s2 s3 h0p h0n h1p h1n h2p h2n h3p h3n vss steer_quad
Xhold r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss reset_hold

* estimated wiring until the core is drawn
* XP and XN run across the quad, 16 emitters each; a hold node is one short strap to its MIM units.
Cw_xp xp vss 10f
Cw_xn xn vss 10f
Cw_h0p h0p vss 4f
Cw_h0n h0n vss 4f
Cw_h1p h1p vss 4f
Cw_h1n h1n vss 4f
Cw_h2p h2p vss 4f
Cw_h2n h2n vss 4f
Cw_h3p h3p vss 4f
Cw_h3n h3n vss 4f
.ends core
