* ==========================================================================
* bias_char_tt.sp  bias code sweep at tt
* ==========================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.20
.temp 27

.include bias_char_body.sp
.end
