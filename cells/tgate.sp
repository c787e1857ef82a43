* ==============================================================================
* tgate.sp  CMOS transmission gate with own control inverter
* ==============================================================================

.subckt tgate a b on vdd vss n=1

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
xinv  on  onb  vdd  vss  inv

* ------------------------------------------------------------------------------
* Switch pair
* ------------------------------------------------------------------------------
xmn  a  on   b  vss  sg13_lv_nmos  w={2u*n}  l=0.13u  ng={max(1,floor(n/2))}  ; carries the low vcm of the slow corners alone
xmp  a  onb  b  vdd  sg13_lv_pmos  w={2u*n}  l=0.13u  ng={max(1,floor(n/2))}  ; takes over above 0.7 V on the fast corners
.ends tgate
