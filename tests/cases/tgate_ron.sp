tgate on-resistance, capacitance and leakage over corners
* ==============================================================================
* tgate_ron.sp  tgate on-resistance, capacitance and leakage
* ==============================================================================
* Run from a scratch folder: ngspice -b <root>/tests/cases/tgate_ron.sp
* Each corner rebuilds the circuit, because the process needs its own models.

.control
setcs modlib = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
set corners = ( tt ss_cold ss_hot ff_cold ff_hot )
set procs   = ( tt ss      ss     ff      ff     )
set vdds    = ( 1.20 1.08  1.08   1.32    1.32   )
set temps   = ( 27 -40     85     -40     85     )
set vcms    = ( 0.55 0.38  0.45   0.70    0.80   )
set size = 1

let i = 1
while i le 5
  set corner = $corners[$&i]
  set proc   = $procs[$&i]
  set vsup   = $vdds[$&i]
  set temp   = $temps[$&i]
  set vcm    = $vcms[$&i]
  echo .lib $modlib mos_$proc > corner.inc
  echo .include $inputdir/../../cells/inv.sp >> corner.inc
  echo .include $inputdir/../../cells/tgate.sp >> corner.inc

  * on-resistance, 1 mV across the switch
  circbyline tgate on-resistance
  circbyline .include corner.inc
  circbyline .temp $temp
  circbyline vsup vdd 0 $vsup
  circbyline von on 0 $vsup
  circbyline vsig a 0 0.6
  circbyline vdrop b a -1m
  circbyline xdut a b on vdd 0 tgate n=$size
  circbyline .end
  dc vsig 0.3 0.9 0.005
  let ron = abs(1m / i(vdrop))
  let lo = $vcm - 0.1
  let hi = $vcm + 0.1
  meas dc ron_max_all max ron
  meas dc ron_min_all min ron
  meas dc ron_max_sig max ron from=$&lo to=$&hi
  meas dc ron_at_vcm find ron at=$vcm
  echo tgate_ron corner=$corner n=$size ron_min=$&ron_min_all ron_max=$&ron_max_all ron_max_vcm_window=$&ron_max_sig ron_at_vcm=$&ron_at_vcm
  let tau_ns = ron_max_sig * 0.9e-12 * 1e9
  let size_vcm = ron_at_vcm * $size * 0.9e-12 / 0.3e-9
  let size_window = ron_max_sig * $size * 0.9e-12 / 0.3e-9
  echo tgate_tau corner=$corner tau_ns_at_0.9pF=$&tau_ns n_for_0.3ns_at_vcm=$&size_vcm n_for_0.3ns_over_window=$&size_window
  foreach v 0.3 0.4 0.5 0.6 0.7 0.8 0.9
    meas dc rv find ron at=$v
    echo tgate_ron_point corner=$corner v=$v ron=$&rv
  end
  remcirc

  * capacitance at vcm, switch off then on
  foreach state 0 1
    let von = $state * $vsup
    circbyline tgate capacitance
    circbyline .include corner.inc
    circbyline .temp $temp
    circbyline vsup vdd 0 $vsup
    circbyline von on 0 $&von
    circbyline va a 0 dc $vcm ac 1
    circbyline vb b 0 dc $vcm ac $state
    circbyline xdut a b on vdd 0 tgate n=$size
    circbyline .end
    ac lin 1 1meg 1meg
    let ca = -imag(i(va)) / (2 * pi * 1meg)
    let cb = -imag(i(vb)) / (2 * pi * 1meg)
    let ca_ff = ca * 1e15
    let cb_ff = cb * 1e15
    echo tgate_cap corner=$corner on=$state c_a_ff=$&ca_ff c_b_ff=$&cb_ff
    remcirc
  end

  * off leakage with 0.3 V across
  circbyline tgate leakage
  circbyline .include corner.inc
  circbyline .temp $temp
  circbyline vsup vdd 0 $vsup
  circbyline von on 0 0
  circbyline va a 0 0.9
  circbyline vb b 0 0.6
  circbyline xdut a b on vdd 0 tgate n=$size
  circbyline .end
  op
  let leak_pa = -i(va) * 1e12
  let idd_pa = -i(vsup) * 1e12
  echo tgate_leak corner=$corner i_off_pa=$&leak_pa idd_pa=$&idd_pa
  remcirc
  let i = i + 1
end
.endc
.end
