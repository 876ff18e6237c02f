* Disquad offsets probe test deck
.lib /kit/models/cornerHBT.lib hbt_typ_mismatch
.lib /kit/models/cornerCAP.lib cap_typ_mismatch
.option seed=7
.include cells.spice
.subckt disquad inp inn out0p out0n vcc vss
Xbias vbt vcc vss bias_mirror
Xout0p h0p out0p vbt vcc vss output_buffer
Cw_h0p h0p vss 5f
.ends disquad
.param fclock=16e9 vpin=0.2 vclock=0.3
Xdut inp inn out0p out0n vcc 0 disquad
.subckt