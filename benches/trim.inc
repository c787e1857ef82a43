* ==============================================================================
* trim.inc  Tester trim search at vtrim and ttrim
* ==============================================================================
* The filter is put in test mode at the trim supply and temperature, and the
* tester's rule is applied to AC results at atest: the passband gain from a
* differential input at 10 kHz, then the gain at 0.684 MHz with inip driven
* alone. flag is 1 when the ratio is above 0.757, so the filter is too fast and
* the trial bit is cleared. The corner's supply and temperature are restored
* and the filter returned to normal mode with the found code. A nan or a
* ratio outside 0 to 2 stops the run without figures.

.control
op
let corner_vdd = v(p_vdd)
let corner_temp = v(p_temp)
let trim_vdd = v(p_vtrim)
let trim_temp = v(p_ttrim)
set corner_vdd = "$&corner_vdd"
set corner_temp = "$&corner_temp"
set trim_vdd = "$&trim_vdd"
set trim_temp = "$&trim_temp"

* trim conditions
option temp = $trim_temp
alter vdd dc = $trim_vdd
alter v_ctest dc = 1
alter v_cs1 dc = 0
alter v_cs0 dc = 0
alter v_qp ac = 0
alter v_qn ac = 0

* binary search from the MSB
alter v_ct3 dc = 0
set trim_code = 0
foreach bit 3 2 1 0
  alter v_ct$bit dc = 1

  alter v_ip ac = 0.5
  alter v_in ac = -0.5
  ac lin 1 10e3 10e3
  let gain_pass = mag(v(atest))
  set gain_pass = "$&gain_pass"

  alter v_ip ac = 1
  alter v_in ac = 0
  ac lin 1 0.684e6 0.684e6
  let gain_tone = mag(v(atest))
  let ratio = gain_tone / $gain_pass
  echo "trim bit $bit ratio $&ratio"
  let valid = (ratio gt 0) * (ratio lt 2)
  if valid ne 1
    echo "trim: bit $bit gave ratio $&ratio, which is no tester reading"
    quit
  end
  if ratio gt 0.757
    alter v_ct$bit dc = 0
  else
    let trim_code = $trim_code + 2^$bit
    set trim_code = "$&trim_code"
  end
end

* back to the corner in normal mode
alter v_ip ac = 0
alter v_in ac = 0
alter v_ctest dc = 0
option temp = $corner_temp
alter vdd dc = $corner_vdd
echo "code = $trim_code"
.endc
