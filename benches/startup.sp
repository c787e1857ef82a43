bias start-up: fast and slow supply ramps, en edge
* ==========================================================================
* startup.sp  bias start-up from zero, three cases
* ==========================================================================

* --------------------------------------------------------------------------
* Corner (the sign-off tool supplies its own; delete this block there)
* --------------------------------------------------------------------------
* ss_cold: mos_ss res_wcs cap_wcs, vdd=1.08, -40
* ss_hot:  mos_ss res_wcs cap_wcs, vdd=1.08, 85
* ff_cold: mos_ff res_bcs cap_bcs, vdd=1.32, -40
* ff_hot:  mos_ff res_bcs cap_bcs, vdd=1.32, 85
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.temp 27
* --------------------------------------------------------------------------
* End of corner
* --------------------------------------------------------------------------

.include ../cells/bias.sp
.options method=gear reltol=1e-4

* ramp start and length, en edge time
.param tramp=1u ten=0

* --------------------------------------------------------------------------
* Supply, enable and code 1000
* --------------------------------------------------------------------------
VDD    vdd  0    pwl(0 0 {tramp} {vdd})
VEN    enx  0    pwl(0 0 {ten+1n} 0 {ten+11n} {vdd})
REN    enx  enr  1k
* en follows the supply when ten is zero
BEN    en   0    v=min(v(enr), v(vdd))
RT3    vdd  t3   10k
RT0    t0   0    10k
RT1    t1   0    10k
RT2    t2   0    10k

XB     en t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias

* --------------------------------------------------------------------------
* Line loads and test devices
* --------------------------------------------------------------------------
CPB    pb   0    25p
CNB    nb   0    15p
CVCN   vcn  0    10p
CVCM   vcm  0    5p
XTP    dtp  pb   vdd  vdd  sg13_lv_pmos w=2u l=2u
VTP    dtp  0    0
XTN    dtn  nb   0    0    sg13_lv_nmos w=1.2u l=4u
VTN    dtn  0    0.4

.control
set num_threads=1
save i(vtp) i(vtn)

* --- fast ---
alterparam tramp=1u
alterparam ten=0
reset
tran 10n 60u 0 20n uic
let ifin = i(vtp)[length(time)-1]
let icheck = 1
meas tran icheck find i(vtp) at=50u
let lo = 0.95*ifin
let hi = 1.05*ifin
let tlo = -1
let thi = 0
meas tran tlo when i(vtp)=$&lo cross=last
meas tran thi when i(vtp)=$&hi cross=last
let ok = (ifin gt 0.1u) and (abs(icheck - ifin) lt 0.01*ifin) and (tlo gt 0)
let t = tlo
if thi gt tlo
  let t = thi
end
let settle_fast = (t - 1u)*1e6
if settle_fast lt 0
  let settle_fast = 0
end
set valid_fast = $&ok
set time_fast = $&settle_fast
if ok
  echo "settle_fast_us = $&settle_fast"
else
  echo "start-up failed: fast"
end

* --- slow ---
alterparam tramp=100u
alterparam ten=0
reset
tran 10n 160u 0 20n uic
let ifin = i(vtp)[length(time)-1]
let icheck = 1
meas tran icheck find i(vtp) at=150u
let lo = 0.95*ifin
let hi = 1.05*ifin
let tlo = -1
let thi = 0
meas tran tlo when i(vtp)=$&lo cross=last
meas tran thi when i(vtp)=$&hi cross=last
let ok = (ifin gt 0.1u) and (abs(icheck - ifin) lt 0.01*ifin) and (tlo gt 0)
let t = tlo
if thi gt tlo
  let t = thi
end
let settle_slow = (t - 100u)*1e6
if settle_slow lt 0
  let settle_slow = 0
end
set valid_slow = $&ok
set time_slow = $&settle_slow
if ok
  echo "settle_slow_us = $&settle_slow"
else
  echo "start-up failed: slow"
end

* --- en ---
alterparam tramp=1u
alterparam ten=20u
reset
tran 10n 80u 0 20n uic
let ifin = i(vtp)[length(time)-1]
let icheck = 1
meas tran icheck find i(vtp) at=70u
let lo = 0.95*ifin
let hi = 1.05*ifin
let tlo = -1
let thi = 0
meas tran tlo when i(vtp)=$&lo cross=last
meas tran thi when i(vtp)=$&hi cross=last
let ok = (ifin gt 0.1u) and (abs(icheck - ifin) lt 0.01*ifin) and (tlo gt 0)
let t = tlo
if thi gt tlo
  let t = thi
end
let settle_en = (t - 20u)*1e6
if settle_en lt 0
  let settle_en = 0
end
set valid_en = $&ok
set time_en = $&settle_en
if ok
  echo "settle_en_us = $&settle_en"
else
  echo "start-up failed: en"
end

* --- worst case ---
* Results are kept in shell variables because every reset starts a new plot.
if $valid_fast and $valid_slow and $valid_en
  let settle = $time_fast
  if $time_slow gt settle
    let settle = $time_slow
  end
  if $time_en gt settle
    let settle = $time_en
  end
  echo "settle_us = $&settle"
end
.endc
.end
