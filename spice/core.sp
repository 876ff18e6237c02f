* Disquad sampling core, the drawn block
.include gm_stage.sp
.include steer_quad.sp
.include reset_hold.sp

.subckt core inp inn vicm vbn s0 s1 s2 s3 r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss
Xgm inp inn vicm xp xn vbn vss gm_stage
Xquad xp xn s0 s1 s2 s3 h0p h0n h1p h1n h2p h2n h3p h3n vss steer_quad
Xhold r0 r1 r2 r3 h0p h0n h1p h1n h2p h2n h3p h3n vcc vss reset_hold

.ends core
