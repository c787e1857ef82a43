* ==============================================================================
* gfsw.sp  Cross-coupling switches of one Gf input pair
* ==============================================================================
* In normal mode the series switches join the integrator node (a) to the Gf
* input (g). In test mode they open, the shunts hold the Gf input at vcm, and
* the dummy switches put a matched load (d) on the node instead, so the node
* capacitance is the same in both modes. The dummy PMOS gate stands in for the
* Gf input, so it follows the input's corner, and the dummy MIM for the shunt
* junction and for the share of the Gf cell's lead capacitor that its input
* sees (5.3 fF per Gf unit, from the modecap bench). The crossing wire itself is drawn or estimated at the level above.
*
* The shunts must hold the Gf input firmly. The stacked input device of the
* Gf cell couples its output node back to its gate, so a soft shunt lets the
* Gf cell load the node it drives in test mode only.
* At size 1 this moved the pole node by 0.89 % at slow and cold (modecap
* bench on the whole section); at size 8 by less than 0.1 %.

.subckt gfsw ap an gp gn vcm test vdd vss n=12 gf=29
.param dummy_base=83.7f dummy_unit=5.3f dummy_gate=1.40u
.param dummy_w={sqrt((dummy_base+gf*dummy_unit)/1.5e-3)}

xinv    test normal vdd vss inv

xserp   ap   gp   normal vdd vss tgate n={n}                    ; under 0.3 ns with the Gf input at ss_cold
xsern   an   gn   normal vdd vss tgate n={n}
xshp    gp   vcm  test   vdd vss tgate n=8                     ; see below
xshn    gn   vcm  test   vdd vss tgate n=8
xdump   ap   dp   test   vdd vss tgate n={n}
xdumn   an   dn   test   vdd vss tgate n={n}
xcdp    dp   vss  cap_cmim w={dummy_w} l={dummy_w}                 ; sized by the modecap bench
xcdn    dn   vss  cap_cmim w={dummy_w} l={dummy_w}
xcgp    vdd  dp   vdd  vdd  sg13_lv_pmos w={gf*dummy_gate} l=1u ng={max(1,floor(gf/4))}
xcgn    vdd  dn   vdd  vdd  sg13_lv_pmos w={gf*dummy_gate} l=1u ng={max(1,floor(gf/4))}

.ends gfsw
