* ==============================================================================
* ff_hot.inc     model corner for block testbenches
* ==============================================================================
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.temp 85
.param vdd=3.6 vddd=1.32
