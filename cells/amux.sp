* ==============================================================================
* amux.sp  4:1 analog test multiplexer with twin dummy
* ==============================================================================

.subckt amux in0 in1 in2 in3 twin sel0 sel1 en out vdd vss

* ------------------------------------------------------------------------------
* Select decoding
* ------------------------------------------------------------------------------
xinvs0  sel0  sel0b  vdd  vss  inv
xinvs1  sel1  sel1b  vdd  vss  inv

* Each select is a NAND3 of en and the two select bits, then an inverter.
xp0a  n0  en     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp0b  n0  sel1b  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp0c  n0  sel0b  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xn0a  n0  en     m0a  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1  ; three in series, so twice the inverter width
xn0b  m0a sel1b  m0b  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn0c  m0b sel0b  vss  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xinv0 n0  on0    vdd  vss  inv

xp1a  n1  en     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp1b  n1  sel1b  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp1c  n1  sel0   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xn1a  n1  en     m1a  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn1b  m1a sel1b  m1b  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn1c  m1b sel0   vss  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xinv1 n1  on1    vdd  vss  inv

xp2a  n2  en     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp2b  n2  sel1   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp2c  n2  sel0b  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xn2a  n2  en     m2a  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn2b  m2a sel1   m2b  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn2c  m2b sel0b  vss  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xinv2 n2  on2    vdd  vss  inv

xp3a  n3  en     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp3b  n3  sel1   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xp3c  n3  sel0   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.2u  ng=1
xn3a  n3  en     m3a  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn3b  m3a sel1   m3b  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xn3c  m3b sel0   vss  vss  sg13_lv_nmos  w=0.6u  l=0.2u  ng=1
xinv3 n3  on3    vdd  vss  inv

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* The buffer input is a gate, so unit switches are enough.
xsw0   in0   out  on0  vdd  vss  tgate  n=1
xsw1   in1   out  on1  vdd  vss  tgate  n=1
xsw2   in2   out  on2  vdd  vss  tgate  n=1
xsw3   in3   out  on3  vdd  vss  tgate  n=1

* Held off, so the Q biquad node carries the same switch as the I node on in2.
xdummy twin  out  vss  vdd  vss  tgate  n=1

* Output net runs to the buffer input across the block.
xcwire out  vss  cparasitic  c=10f
.ends amux
