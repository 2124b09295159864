* Kit models and corner parameters for the block testbenches (typical corner)
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2 vpp=3.3
.option method=gear reltol=1e-4
