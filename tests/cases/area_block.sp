* Known device area for tests/test_area.py
.subckt pair a b vss
XQ1 a b vss vss npn13G2 Nx=2
.ends pair

.subckt block a b c vss
XQ1 a b c vss npn13G2 Nx=1
XQ2 a b c vss npn13G2 Nx=1
XC1 a vss cap_cmim w=10u l=5u
XR1 a b vss rppd w=1u l=2u
XM1 a b vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=3
Xp1 a b vss pair
Xp2 a c vss pair
.ends block
