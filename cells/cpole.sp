* ==============================================================================
* cpole.sp  Complex real pole, I and Q with cross-coupling
* ==============================================================================
* Gf3 of 49 units sets C3 to 19.65 pF differential, output load included.
* Each half of C3 is 8 units of 28.075 um, 9.494 pF with the kit's area and
* edge terms. The wiring of the section is taken from its extracted layout,
* so the schematic carries no wire loads.

.subckt cpole iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss

* ------------------------------------------------------------------------------
* I and Q poles
* ------------------------------------------------------------------------------
xgm5i   iip  iin  iop  ion  vcm pb nb vcn vdd vss ota n=17    ; input, 0 dB at DC
xgm6i   iop  ion  ion  iop  vcm pb nb vcn vdd vss ota n=17    ; damping, sets fp
xgm5q   qip  qin  qop  qon  vcm pb nb vcn vdd vss ota n=17
xgm6q   qop  qon  qon  qop  vcm pb nb vcn vdd vss ota n=17
xc3ia   iop  ion  cap_cmim w=28.075u l=28.075u m=8             ; half of C3, plates swapped below
xc3ib   ion  iop  cap_cmim w=28.075u l=28.075u m=8
xc3qa   qop  qon  cap_cmim w=28.075u l=28.075u m=8
xc3qb   qon  qop  cap_cmim w=28.075u l=28.075u m=8

* ------------------------------------------------------------------------------
* Cross-coupling, Q to I negative and I to Q positive
* ------------------------------------------------------------------------------
xgf3qi  g3qp g3qn ion  iop  vcm pb nb vcn vdd vss ota n=49    ; Gf = 2 pi 1.0 MHz C3
xgf3iq  g3ip g3in qop  qon  vcm pb nb vcn vdd vss ota n=49

xsw3q   qop  qon  g3qp g3qn vcm test vdd vss gfsw n=12 gf=49
xsw3i   iop  ion  g3ip g3in vcm test vdd vss gfsw n=12 gf=49

.ends cpole
