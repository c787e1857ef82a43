* ==========================================================================
* bias_char_ff_hot.sp  bias code sweep at ff_hot
* ==========================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.param vdd=1.32
.temp 85

.include bias_char_body.sp
.end
