* ==========================================================================
* bias_char_ss_cold.sp  bias code sweep at ss_cold
* ==========================================================================

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.param vdd=1.08
.temp -40

.include bias_char_body.sp
.end
