modecap: integrator node capacitance in normal and test mode
* ==============================================================================
* modecap.sp  Node load of the cross-coupling in both modes
* ==============================================================================
* Each node pair is driven differentially at 1 MHz and the capacitive part of
* its current is read with the switches closed (normal) and open with the
* dummies on (test). The difference is the error the trim sees, given in
* percent of the node capacitance (C1 11.63 pF, C3 19.65 pF).
*
* The pole node is read on the whole section, with its wiring, so that
* signoff/cpole.toml reads it on the extraction. Its Q nodes and all inputs
* sit at vcm, so no Gm cell turns the drive into a current that changes with
* the mode. The biquad node is read on one Gf input pair and its switches.
* The bias runs at the trim code of parameter code (1000 unless set).

* Leaf cells, for a configuration that does not list them
.include cells/inv.sp
.include cells/tgate.sp
.include cells/ota.sp
.include cells/bias.sp
.include cells/gfsw.sp
.include cells/cpole.sp

.param code=8

v_sup   vsup  0     dc {vdd}
v_ramp  vdd   vsup  dc 0 pwl(0 0 1 0)
.csparam corner_vdd = {vdd}
b_t3    t3    0     v=v(vdd)*floor(code/8)
b_t2    t2    0     v=v(vdd)*(floor(code/4)-2*floor(code/8))
b_t1    t1    0     v=v(vdd)*(floor(code/2)-2*floor(code/4))
b_t0    t0    0     v=v(vdd)*(code-2*floor(code/2))
xbias   vdd t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias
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

* pole section, I node driven
e_a3    a3r   0     vcm 0 1
v_a3p   a3p   a3r   dc 0 ac 0.5
v_a3n   a3n   a3r   dc 0 ac -0.5
e_q3p   q3p   0     vcm 0 1
e_q3n   q3n   0     vcm 0 1
e_i3    i3    0     vcm 0 1
xpole   i3 i3 i3 i3 a3p a3n q3p q3n test pb nb vcn vcm vdd 0 cpole

.control
* Each mode's state comes from a transient, normal mode from a supply ramp
* and test mode from the settled normal state, and is reloaded as nodesets,
* because the servo bias has no operating point from scratch at ss_cold and
* Newton does not get from one mode to the other. Every state is checked,
* and each AC run repeats the operating point just checked.
let supply_step = 0 - $&corner_vdd
alter @v_ramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
save v_sup#branch vcm
tran 20n 30e-6 0 50n uic

foreach mode 0 1
  if $mode = 1
    alter v_mode dc = 1
    save v_sup#branch vcm
    tran 20n 5e-6 0 50n
  end
  let last = length(time) - 1
  let supply_ua = -i(v_sup)[last] * 1e6
  let drift = abs(i(v_sup)[last] - i(v_sup)[last - 20]) / abs(i(v_sup)[last])
  let healthy = (supply_ua gt 100) * (supply_ua lt 1500) * (v(vcm)[last] gt 0.25) * (drift lt 0.01)
  if healthy ne 1
    echo "modecap: no settled state in mode $mode (supply $&supply_ua uA, drift $&drift), no figures"
    quit
  end
  wrnodev state.ic
  shell python3 \$ROOT/benches/nodeset.py --both run.sp state.ic state.sp
  source state.sp
  option reltol=1e-3
  alter v_mode dc = $mode
  op
  let supply_ua = -i(v_sup) * 1e6
  let healthy = (supply_ua gt 100) * (supply_ua lt 1500) * (v(vcm) gt 0.25)
  if healthy ne 1
    echo "modecap: no operating point in mode $mode (supply $&supply_ua uA), no figures"
    quit
  end
  ac lin 1 1e6 1e6
  let c1 = -imag(i(v_a1p)) / (2 * pi * 1e6) * 1e15
  let c3 = -imag(i(v_a3p)) / (2 * pi * 1e6) * 1e15
  set c1_$mode = "$&c1"
  set c3_$mode = "$&c3"
end

let delta1 = ($c1_0 - $c1_1) / 11630 * 100
let delta3 = ($c3_0 - $c3_1) / 19650 * 100
echo "c1_normal_ff = $c1_0"
echo "c1_test_ff = $c1_1"
echo "c3_normal_ff = $c3_0"
echo "c3_test_ff = $c3_1"
let cap_delta_pct = abs(delta1)
if abs(delta3) gt cap_delta_pct
  let cap_delta_pct = abs(delta3)
end
echo "delta1_pct = $&delta1"
echo "delta3_pct = $&delta3"
echo "cap_delta_pct = $&cap_delta_pct"
.endc
.end
