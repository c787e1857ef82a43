modecap: integrator node capacitance in normal and test mode
* ==============================================================================
* modecap.sp  Node load of a Gf input pair in both modes
* ==============================================================================
* The node side of each gfsw is driven differentially at 1 MHz and the
* capacitive part of its current is read with the switches closed (normal)
* and open with the dummies on (test). The difference is the error the trim
* sees, given in percent of the node capacitance (C1 11.63 pF, C3 19.65 pF).

.include cells/gfsw.sp

v_sup   vsup  0     dc {vdd}
v_ramp  vdd   vsup  dc 0 pwl(0 0 1 0)
.csparam corner_vdd = {vdd}
xbias   vdd 0 0 0 vdd pb nb vcn vcm vdd 0 bias
v_mode  c_mode 0    dc 0
b_mode  test  0     v=v(vdd)*v(c_mode)

* biquad pair, Gf of 29 units
e_a1    a1r   0     vcm 0 1
v_a1p   a1p   a1r   dc 0 ac 0.5
v_a1n   a1n   a1r   dc 0 ac -0.5
xsw1    a1p a1n g1p g1n vcm test vdd 0 gfsw n=12 gf=29
xgf1    g1p g1n o1p o1n vcm pb nb vcn vdd 0 ota n=29
xw1p    g1p   0     cparasitic c=80f                      ; crossing wire, as in cbiquad.sp
xw1n    g1n   0     cparasitic c=80f
e_o1    o1p   0     vcm 0 1
e_o1n   o1n   0     vcm 0 1

* pole pair, Gf of 49 units
e_a3    a3r   0     vcm 0 1
v_a3p   a3p   a3r   dc 0 ac 0.5
v_a3n   a3n   a3r   dc 0 ac -0.5
xsw3    a3p a3n g3p g3n vcm test vdd 0 gfsw n=12 gf=49
xgf3    g3p g3n o3p o3n vcm pb nb vcn vdd 0 ota n=49
xw3p    g3p   0     cparasitic c=80f                      ; crossing wire, as in cbiquad.sp
xw3n    g3n   0     cparasitic c=80f
e_o3    o3p   0     vcm 0 1
e_o3n   o3n   0     vcm 0 1

.control
* The state comes from a supply ramp and is reloaded as nodesets, because the
* servo bias has no operating point from scratch at ss_cold. Every op is
* checked before its AC run.
let supply_step = 0 - $&corner_vdd
alter @v_ramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
save v_sup#branch vcm
tran 20n 30e-6 0 50n uic
let supply_ua = -i(v_sup)[length(time) - 1] * 1e6
let healthy = (supply_ua gt 30) * (supply_ua lt 500) * (v(vcm)[length(time) - 1] gt 0.25)
if healthy ne 1
  echo "modecap: no running state after the supply ramp (supply $&supply_ua uA), no figures"
  quit
end
wrnodev state.ic
shell python3 \$ROOT/benches/nodeset.py run.sp state.ic state.sp
source state.sp
option reltol=1e-3

foreach mode 0 1
  alter v_mode dc = $mode
  op
  let supply_ua = -i(v_sup) * 1e6
  let healthy = (supply_ua gt 30) * (supply_ua lt 500) * (v(vcm) gt 0.25)
  if healthy ne 1
    echo "modecap: no operating point in mode $mode (supply $&supply_ua uA), no figures"
    quit
  end
end
alter v_mode dc = 0
ac lin 1 1e6 1e6
let c1_normal = -imag(i(v_a1p)) / (2 * pi * 1e6) * 1e15
let c3_normal = -imag(i(v_a3p)) / (2 * pi * 1e6) * 1e15
set c1_normal = "$&c1_normal"
set c3_normal = "$&c3_normal"
alter v_mode dc = 1
ac lin 1 1e6 1e6
let c1_test = -imag(i(v_a1p)) / (2 * pi * 1e6) * 1e15
let c3_test = -imag(i(v_a3p)) / (2 * pi * 1e6) * 1e15
let delta1 = ($c1_normal - c1_test) / 11630 * 100
let delta3 = ($c3_normal - c3_test) / 19650 * 100
echo "c1_normal_ff = $c1_normal"
echo "c1_test_ff = $&c1_test"
echo "c3_normal_ff = $c3_normal"
echo "c3_test_ff = $&c3_test"
let cap_delta_pct = abs(delta1)
if abs(delta3) gt cap_delta_pct
  let cap_delta_pct = abs(delta3)
end
echo "delta1_pct = $&delta1"
echo "delta3_pct = $&delta3"
echo "cap_delta_pct = $&cap_delta_pct"
.endc
.end
