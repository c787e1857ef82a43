* ==============================================================================
* cbiquad.sp  Complex biquad, I and Q with cross-coupling
* ==============================================================================
* Unit Gm is 2.52 uS at code 1000 (ota bench, tt). Node capacitance is set by
* Gf/C = 2 pi 1.0 MHz: 29 units give 11.63 pF differential, of which the MIM
* pair holds 11.1 pF and devices and wiring the rest.

.subckt cbiquad iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss

* ------------------------------------------------------------------------------
* I path
* ------------------------------------------------------------------------------
xgm1i   iip  iin  i1p  i1n  vcm pb nb vcn vdd vss ota n=18    ; input, 0 dB in band
xgm2i   i1p  i1n  i1n  i1p  vcm pb nb vcn vdd vss ota n=10    ; damping, Q 1.80
xgm4i   iop  ion  i1n  i1p  vcm pb nb vcn vdd vss ota n=18    ; loop feedback
xgm3i   i1p  i1n  iop  ion  vcm pb nb vcn vdd vss ota n=18    ; second integrator
xc1ia   i1p  i1n  cap_cmim w=60.8u l=60.8u                     ; half of C1, plates swapped below
xc1ib   i1n  i1p  cap_cmim w=60.8u l=60.8u
xc2ia   iop  ion  cap_cmim w=60.8u l=60.8u
xc2ib   ion  iop  cap_cmim w=60.8u l=60.8u

* ------------------------------------------------------------------------------
* Q path
* ------------------------------------------------------------------------------
xgm1q   qip  qin  q1p  q1n  vcm pb nb vcn vdd vss ota n=18
xgm2q   q1p  q1n  q1n  q1p  vcm pb nb vcn vdd vss ota n=10
xgm4q   qop  qon  q1n  q1p  vcm pb nb vcn vdd vss ota n=18
xgm3q   q1p  q1n  qop  qon  vcm pb nb vcn vdd vss ota n=18
xc1qa   q1p  q1n  cap_cmim w=60.8u l=60.8u
xc1qb   q1n  q1p  cap_cmim w=60.8u l=60.8u
xc2qa   qop  qon  cap_cmim w=60.8u l=60.8u
xc2qb   qon  qop  cap_cmim w=60.8u l=60.8u

* ------------------------------------------------------------------------------
* Cross-coupling, Q to I negative and I to Q positive
* ------------------------------------------------------------------------------
xgf1qi  g1qp g1qn i1n  i1p  vcm pb nb vcn vdd vss ota n=29    ; Gf = 2 pi 1.0 MHz C1
xgf1iq  g1ip g1in q1p  q1n  vcm pb nb vcn vdd vss ota n=29
xgf2qi  g2qp g2qn ion  iop  vcm pb nb vcn vdd vss ota n=29
xgf2iq  g2ip g2in qop  qon  vcm pb nb vcn vdd vss ota n=29

xsw1q   q1p  q1n  g1qp g1qn vcm test vdd vss gfsw n=12 gf=29
xsw1i   i1p  i1n  g1ip g1in vcm test vdd vss gfsw n=12 gf=29
xsw2q   qop  qon  g2qp g2qn vcm test vdd vss gfsw n=12 gf=29
xsw2i   iop  ion  g2ip g2in vcm test vdd vss gfsw n=12 gf=29

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwi1p   i1p  vss  cparasitic c=60f
xwi1n   i1n  vss  cparasitic c=60f
xwq1p   q1p  vss  cparasitic c=60f
xwq1n   q1n  vss  cparasitic c=60f
xwi2p   iop  vss  cparasitic c=60f
xwi2n   ion  vss  cparasitic c=60f
xwq2p   qop  vss  cparasitic c=60f
xwq2n   qon  vss  cparasitic c=60f

* I to Q crossing wires at the Gf inputs
xwg1qp  g1qp vss  cparasitic c=80f
xwg1qn  g1qn vss  cparasitic c=80f
xwg1ip  g1ip vss  cparasitic c=80f
xwg1in  g1in vss  cparasitic c=80f
xwg2qp  g2qp vss  cparasitic c=80f
xwg2qn  g2qn vss  cparasitic c=80f
xwg2ip  g2ip vss  cparasitic c=80f
xwg2in  g2in vss  cparasitic c=80f

.ends cbiquad
