tbuf phase margin and supply current into the atest pad
* ==============================================================================
* tbuf_stability.sp  Test buffer loop gain and supply current
* ==============================================================================

* ------------------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------------------
* These are the tt defaults for a run by hand. The harness replaces the model
* lines, vdd and the temperature with those of each corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.param k=1

.include ../cells/inv.sp
.include ../cells/tbuf.sp
.options method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsup     vdd   0     {vdd}
vbuf     vddb  0     {vdd}
ven      en    0     pwl(0 {vdd} 20u {vdd} 20.1u 0)

* Sink line as the bias cell sets it
inb      vdd   nb    {0.48u*k}
xnb      nb    nb    0     0    sg13_lv_nmos  w=1.2u  l=4u

* Input common mode from a replica of the filter input device
irep     pd    0     {0.6u*k}
xrep     pd    pd    vdd   vdd  sg13_lv_pmos  w=3u    l=2u
vshift   pd    vcm   0.2
vin      in    vcm   dc 0 ac 1

* ------------------------------------------------------------------------------
* Buffer into the pad
* ------------------------------------------------------------------------------
xbuf     in    out   en    nb   vddb  0     tbuf
cpad     out   0     20p
rpad     out   0     1meg

.control
* Loop gain at both ends of the trim range. The feedback wire is inside the
* cell, so the return ratio is taken from the follower response as H/(1-H),
* which is exact for unity feedback. tests/cases/tbuf_loop.sp checks it
* against an inductor break of the open-loop copy.
let pm = vector(3)
let index = 0
foreach kval 0.5 1 2
  alterparam k=$kval
  reset
  ac dec 40 10k 1g
  let follower = v(out) / v(in)
  let loopgain = follower / (1 - follower)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac unity_hz when gain_db=0 fall=1
  meas ac phase_unity find phase_deg at=unity_hz
  let pm[index] = 180 + phase_unity
  let fu_mhz = unity_hz / 1e6
  let pmk = pm[index]
  echo k=$kval fu_mhz=$&fu_mhz pm_deg=$&pmk
  let index = index + 1
end
let buffer_pm_deg = vecmin(pm)
print buffer_pm_deg

* Supply current at k = 1, on then off
alterparam k=1
reset
tran 20n 40u
meas tran idd_on avg i(vbuf) from=15u to=20u
meas tran idd_off avg i(vbuf) from=35u to=40u
let tbuf_idd_ua = -idd_on * 1e6
let tbuf_off_ua = -idd_off * 1e6
print tbuf_idd_ua tbuf_off_ua
.endc
.end
