* Disquad offsets probe test deck
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.include /kit/models/sg13g2_bondpad.lib
.option seed=7
.include cells.spice
.subckt disquad inp inn out0p out0n vcc vss
Xbias vbt vcc vss bias_mirror
Xout0p h0p out0p vbt vcc vss output_buffer
Cw_h0p h0p vss 5f
.ends disquad
.param fclock=16e9 vpin=0.2 vclock=0.3
Xdut inp inn out0p out0n vcc 0 disquad
.subckt subadc pin adc vss
XCpin pin vss cap_cmim w=4.4u l=4.4u
XRsw pin adc vss rppd
+ w=2u l=0.5u
.ends subadc
Xadc0p out0p adc0p 0 subadc
.control
save v(adc0p)
tran 0.25p 1.6n 0 0.5p
wrdata record.txt v(adc0p)
.endc
.end
