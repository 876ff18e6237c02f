* IHP SG13G2 typical models for the block testbenches
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.option method=gear reltol=1e-4
.temp 27
.param vdd=2.5
