* ==============================================================================
* cpole.sp  Complex real pole, I and Q with cross-coupling
* ==============================================================================
* Gf3 of 49 units sets C3 to 19.65 pF differential, output load included.
* Each half of C3 is 8 units of 27.93 um, 9.397 pF with the kit's area and
* edge terms. The drawn wiring adds about 2 % to each node, and the units are
* 1 % smaller than that total asks for without it. Taking back all of it
* lowers the ripple at ss but raises it faster at ff, and 1 % sets both near
* 1.3 dB with the section extracted.

.subckt cpole iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss

* ------------------------------------------------------------------------------
* I and Q poles
* ------------------------------------------------------------------------------
xgm5i   iip  iin  iop  ion  vcm pb nb vcn vdd vss ota n=17    ; input, 0 dB at DC
xgm6i   iop  ion  ion  iop  vcm pb nb vcn vdd vss ota n=17    ; damping, sets fp
xgm5q   qip  qin  qop  qon  vcm pb nb vcn vdd vss ota n=17
xgm6q   qop  qon  qon  qop  vcm pb nb vcn vdd vss ota n=17
xc3ia   iop  ion  cap_cmim w=27.93u l=27.93u m=8             ; half of C3, plates swapped below
xc3ib   ion  iop  cap_cmim w=27.93u l=27.93u m=8
xc3qa   qop  qon  cap_cmim w=27.93u l=27.93u m=8
xc3qb   qon  qop  cap_cmim w=27.93u l=27.93u m=8

* ------------------------------------------------------------------------------
* Cross-coupling, Q to I negative and I to Q positive
* ------------------------------------------------------------------------------
xgf3qi  g3qp g3qn ion  iop  vcm pb nb vcn vdd vss ota n=49    ; Gf = 2 pi 1.0 MHz C3
xgf3iq  g3ip g3in qop  qon  vcm pb nb vcn vdd vss ota n=49

xsw3q   qop  qon  g3qp g3qn vcm test vdd vss gfsw n=12 gf=49
xsw3i   iop  ion  g3ip g3in vcm test vdd vss gfsw n=12 gf=49


* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------
* xwires holds every wiring capacitor of the drawn section, on the nets of
* this schematic and its instances. signoff/cbpf.toml includes it from
* cells/cpole_wires.sp, and the LVS netlist of signoff/cpole.toml from
* cells/cpole_wires_lvs.sp, where it is empty, because that configuration
* simulates the extraction itself.
* wiring of the drawn section, written by tools/wireloads.py
xwires iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss g3in g3ip 
+       g3qn g3qp xgf3iq.cm xgf3iq.dn xgf3iq.dp xgf3iq.sn xgf3iq.sp xgf3iq.tn 
+       xgf3iq.tp xgf3iq.xn xgf3iq.xp xgf3qi.cm xgf3qi.dn xgf3qi.dp xgf3qi.sn 
+       xgf3qi.sp xgf3qi.tn xgf3qi.tp xgf3qi.xn xgf3qi.xp xgm5i.cm xgm5i.dn 
+       xgm5i.dp xgm5i.sn xgm5i.sp xgm5i.tn xgm5i.tp xgm5i.xn xgm5i.xp 
+       xgm5q.cm xgm5q.dn xgm5q.dp xgm5q.sn xgm5q.sp xgm5q.tn xgm5q.tp 
+       xgm5q.xn xgm5q.xp xgm6i.cm xgm6i.dn xgm6i.dp xgm6i.sn xgm6i.sp 
+       xgm6i.tn xgm6i.tp xgm6i.xn xgm6i.xp xgm6q.cm xgm6q.dn xgm6q.dp 
+       xgm6q.sn xgm6q.sp xgm6q.tn xgm6q.tp xgm6q.xn xgm6q.xp xsw3i.dn 
+       xsw3i.dp xsw3i.normal xsw3i.xdumn.onb xsw3i.xdump.onb xsw3i.xsern.onb 
+       xsw3i.xserp.onb xsw3i.xshn.onb xsw3i.xshp.onb xsw3q.dn xsw3q.dp 
+       xsw3q.normal xsw3q.xdumn.onb xsw3q.xdump.onb xsw3q.xsern.onb 
+       xsw3q.xserp.onb xsw3q.xshn.onb xsw3q.xshp.onb cpole_wires
* end of the wiring

.ends cpole
