ota: unit OTA transconductance, output resistance and excess phase
* ==============================================================================
* ota.sp  Unit OTA Gm, Gm*Rout and excess phase
* ==============================================================================
* A size-10 OTA on the real bias at the trim code of parameter code (1000
* unless set), outputs held at vcm by the bench, so the short-circuit Gm and
* the output conductance are read apart.

.param nsize=10
* nsize is repeated as 10 in the control block
.param code=8

v_sup   vsup 0    dc {vdd}
v_ramp  vdd  vsup dc 0 pwl(0 0 1 0)
.csparam corner_vdd = {vdd}
ven     en   0    {vdd}
vt3     t3   0    {vdd*floor(code/8)}
vt2     t2   0    {vdd*(floor(code/4)-2*floor(code/8))}
vt1     t1   0    {vdd*(floor(code/2)-2*floor(code/4))}
vt0     t0   0    {vdd*(code-2*floor(code/2))}
xbias   en t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias

* inputs and outputs follow vcm through the bench only
evip    inp  0    vcm 0 1
evin    inn  0    vcm 0 1
eop     op   0    vcm 0 1
eon     on   0    vcm 0 1
vip     inp2 inp  dc 0 ac 0.5
vin     inn2 inn  dc 0 ac -0.5
vop     outp op   dc 0 ac 0
von     outn on   dc 0 ac 0
xdut    inp2 inn2 outp outn vcm pb nb vcn vdd 0 ota n={nsize}

.control
* The state comes from a supply ramp, as at power-up, and is reloaded as
* nodesets, because the servo bias has no operating point from gmin or
* source stepping at ss_cold. The state and the operating point are checked
* before any figure is read.
let supply_step = 0 - $&corner_vdd
alter @v_ramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
save v_sup#branch vcm
tran 20n 30e-6 0 50n uic
let last = length(time) - 1
let supply_ua = -i(v_sup)[last] * 1e6
let drift = abs(i(v_sup)[last] - i(v_sup)[last - 20]) / abs(i(v_sup)[last])
let healthy = (supply_ua gt 20) * (supply_ua lt 500) * (v(vcm)[last] gt 0.25) * (drift lt 0.01)
if healthy ne 1
  echo "ota: no settled state (supply $&supply_ua uA, drift $&drift), no figures"
  quit
end
wrnodev state.ic
shell python3 \$ROOT/benches/nodeset.py --both run.sp state.ic state.sp
source state.sp
option reltol=1e-3
op
let supply_ua = -i(v_sup) * 1e6
let nodes = v(vcm) + v(pb) + v(nb) + v(vcn) + v(xdut.sp) + v(xdut.sn)
let healthy = (supply_ua gt 20) * (supply_ua lt 500) * (v(vcm) gt 0.25) * (abs(nodes) lt 100)
if healthy ne 1
  echo "ota: operating point out of its band (supply $&supply_ua uA), no figures"
  quit
end
echo "ota: supply $&supply_ua uA, vcm $&v(vcm) V"
* each AC run repeats the operating point just checked
ac lin 1 1e6 1e6
let gm = i(vop)
let gm_us = mag(gm)/10*1e6
let phase_deg = ph(gm)*180/pi
alter vip ac=0
alter vin ac=0
alter vop ac=0.5
alter von ac=-0.5
ac lin 1 1e6 1e6
let gout = -real(i(vop))
let gm_rout_db = db(mag(ac1.gm)/gout)
echo "ota_gm_us = $&ac1.gm_us"
echo "ota_phase_deg = $&ac1.phase_deg"
echo "ota_gm_rout_db = $&gm_rout_db"
.endc
.end
