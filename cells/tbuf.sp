* ==============================================================================
* tbuf.sp  Two-stage Miller test buffer for the atest pad
* ==============================================================================

.subckt tbuf in out en nb vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xinven   en    enb   vdd  vss  inv
xinvon   enb   on    vdd  vss  inv

* ------------------------------------------------------------------------------
* Bias from the filter sink line
* ------------------------------------------------------------------------------
xref     r1    nb    vss  vss  sg13_lv_nmos  w=4.8u   l=4u    ng=1  ; four filter sinks, 1.92 uA at k = 1
xrefsw   pb    on    r1   vss  sg13_lv_nmos  w=1u     l=0.2u  ng=1
xpdiode  pb    pb    vdd  vdd  sg13_lv_pmos  w=2u     l=0.5u  ng=1  ; 0.96 uA/um, gm/ID 15
xpoff    pb    on    vdd  vdd  sg13_lv_pmos  w=0.6u   l=0.2u  ng=1

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xtail    s     pb    vdd  vdd  sg13_lv_pmos  w=7u     l=0.5u  ng=1  ; 6.7 uA, Vsd,sat 0.1 for input headroom
xinn     x     out   s    s    sg13_lv_pmos  w=12u    l=1u    ng=2  ; 0.28 uA/um, gm/ID 18, gm1 60 uS
xinp     o1    in    s    s    sg13_lv_pmos  w=12u    l=1u    ng=2
xload    x     x     vss  vss  sg13_lv_nmos  w=2u     l=0.5u  ng=1  ; 1.7 uA/um, gm/ID 18
xloadm   o1    x     vss  vss  sg13_lv_nmos  w=2u     l=0.5u  ng=1
xoff1    o1    enb   vss  vss  sg13_lv_nmos  w=0.5u   l=0.2u  ng=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* Cc is set for a phase margin near 65 deg, where the follower is flattest at
* 0.684 MHz. A larger Cc droops the slow corners, a smaller one peaks the fast.
xdrive   out   o1    vss  vss  sg13_lv_nmos  w=58u    l=0.5u  ng=8  ; same density as the load, so no systematic offset
xsource  out   pb    vdd  vdd  sg13_lv_pmos  w=100u   l=0.5u  ng=10 ; about 130 uA at k = 1, so gm2 / 20 pF sits near 2.1 fu
xcc      o1    out   cap_cmim  w=30.5u  l=30.5u                   ; 1.4 pF, fu 6.5 MHz at k = 1
.ends tbuf
