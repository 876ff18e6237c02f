* cells of the offsets probe test deck
.subckt bias_mirror vbt vcc vss
XRfeed vcc vbt vss rppd w=2u l=5.2u
XMref vbt vbt vss vss sg13_lv_nmos w=10u l=0.5u ng=2 mm_ok=1
.ends bias_mirror
.subckt reset_hold r0 h0p vcc vss
XQr0p1 vcc r0 h0p vss npn13G2 Nx=1
XCh0p1 h0p vss cap_cmim w=6.28u l=6.28u
.ends reset_hold
.subckt output_buffer in out vbt vcc vss
XQf1 vcc in out vss npn13G2 Nx=1
.ends output_buffer
