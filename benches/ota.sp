ota: unit OTA transconductance, output resistance and excess phase
* ==============================================================================
* ota.sp  Unit OTA Gm, Gm*Rout and excess phase
* ==============================================================================
* A size-10 OTA on the real bias at code 1000, outputs held at vcm by the
* bench, so the short-circuit Gm and the output conductance are read apart.

.param nsize=10
* nsize is repeated as 10 in the control block

vdd     vdd  0    {vdd}
ven     en   0    {vdd}
vt3     t3   0    {vdd}
vt2     t2   0    0
vt1     t1   0    0
vt0     t0   0    0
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
