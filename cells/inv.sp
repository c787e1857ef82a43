* ==============================================================================
* inv.sp  Static CMOS inverter for control lines
* ==============================================================================

.subckt inv a y vdd vss
xmp  y  a  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1  ; l above minimum cuts off-state leakage about fourfold
xmn  y  a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.2u  ng=1
.ends inv
