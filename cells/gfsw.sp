* ==============================================================================
* gfsw.sp  Cross-coupling switches of one Gf input pair
* ==============================================================================
* In normal mode the series switches join the integrator node (a) to the Gf
* input (g). In test mode they open, the shunts hold the Gf input at vcm, and
* the dummy switches put a matched load (d) on the node instead, so the node
* capacitance is the same in both modes. The dummy MIM stands in for the Gf
* input, the shunt junction and the crossing wire, per Gf of size gf. The
* crossing wire itself is drawn or estimated at the level above.

.subckt gfsw ap an gp gn vcm test vdd vss n=12 gf=29
.param dummy_base=83f dummy_unit=5.64f
.param dummy_f={dummy_base + gf*dummy_unit}
.param dummy_w={sqrt(dummy_f/1.5e-3)}

xinv    test normal vdd vss inv

xserp   ap   gp   normal vdd vss tgate n={n}                    ; under 0.3 ns with the Gf input at ss_cold
xsern   an   gn   normal vdd vss tgate n={n}
xshp    gp   vcm  test   vdd vss tgate n=1
xshn    gn   vcm  test   vdd vss tgate n=1
xdump   ap   dp   test   vdd vss tgate n={n}
xdumn   an   dn   test   vdd vss tgate n={n}
xcdp    dp   vss  cap_cmim w={dummy_w} l={dummy_w}                 ; sized by the modecap bench
xcdn    dn   vss  cap_cmim w={dummy_w} l={dummy_w}

.ends gfsw
