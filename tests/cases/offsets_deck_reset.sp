* Disquad offsets probe test deck
.lib /patched/cornerHBT.lib hbt_typ_mismatch
.lib /patched/cornerCAP.lib cap_typ_mismatch
.include /patched/sg13g2_bondpad.lib
.option seed=7
* cells of the offsets probe test deck
.subckt bias_mirror vbt vcc vss
XRfeed vcc vbt vss rppd w=2u l=5.2u mm_ok=0
XMref vbt vbt vss vss sg13_lv_nmos w=10u l=0.5u ng=2 mm_ok=0
.ends bias_mirror
.subckt reset_hold r0 h0p vcc vss
XQr0p1 vcc r0 h0p vss npn13G2 Nx=1
XCh0p1 h0p vss cap_cmim w=6.28u l=6.28u mm_ok=0
.ends reset_hold
.subckt output_buffer in out vbt vcc vss
XQf1 vcc in out vss npn13G2 Nx=1 mm_ok=0
.ends output_buffer
.subckt disquad inp inn out0p out0n vcc vss
Xbias vbt vcc vss bias_mirror
Xout0p h0p out0p vbt vcc vss output_buffer
Cw_h0p h0p vss 5f
.ends disquad
.param fclock=16e9 vpin=0 vclock=0.3
Xdut inp inn out0p out0n vcc 0 disquad
.subckt subadc pin adc vss
XCpin pin vss cap_cmim w=4.4u l=4.4u mm_ok=0
XRsw pin adc vss rppd w=2u l=0.5u mm_ok=0
.ends subadc
Xadc0p out0p adc0p 0 subadc
.control
save v(inp) v(inn) v(xdut.h0p) v(xdut.h0n) v(out0p) v(out0n) v(adc0p) v(adc0n) v(xdut.h1p) v(xdut.h1n) v(out1p) v(out1n) v(adc1p) v(adc1n) v(xdut.h2p) v(xdut.h2n) v(out2p) v(out2n) v(adc2p) v(adc2n) v(xdut.h3p) v(xdut.h3n) v(out3p) v(out3n) v(adc3p) v(adc3n)
tran 0.25p 1.6n 0 0.5p
wrdata hold.txt v(inp)-v(inn) v(xdut.h0p)-v(xdut.h0n) v(xdut.h1p)-v(xdut.h1n) v(xdut.h2p)-v(xdut.h2n) v(xdut.h3p)-v(xdut.h3n)
wrdata pin.txt v(inp)-v(inn) v(out0p)-v(out0n) v(out1p)-v(out1n) v(out2p)-v(out2n) v(out3p)-v(out3n)
wrdata adc.txt v(inp)-v(inn) v(adc0p)-v(adc0n) v(adc1p)-v(adc1n) v(adc2p)-v(adc2n) v(adc3p)-v(adc3n)
.endc
.end
