* ==============================================================================
* trim.inc  Tester trim search at vtrim and ttrim
* ==============================================================================
* The filter is put in test mode at the trim supply and temperature, and the
* tester's rule is applied to AC results at atest: the passband gain from a
* differential input at 10 kHz, then the gain at 0.684 MHz with inip driven
* alone. flag is 1 when the ratio is above 0.757, so the filter is too fast and
* the trial bit is cleared.
*
* gmin and source stepping fail on this circuit at slow and cold, and at other
* corners under mismatch. Each state is therefore reached by a transient: from
* a supply ramp at the trim conditions for the first one, then from the last
* state with the next trial code, and for the corner from a supply ramp at the
* corner's supply and temperature with the code found.
* The deck is sourced again with nodesets and .ic cards from the settled
* state, so the operating point of every analysis that follows converges by
* Newton alone. Newton needs reltol 1e-3 for that at slow and cold, since at
* 1e-4 it wanders off even from the exact state. The run stops without
* figures on a nan, a dead or runaway supply current, a state that has not
* settled, or a ratio that is no tester reading.
*
* trim_force from 0 to 15 holds that code at the corner and skips the search.
* The corner state then comes from the same power-up transient and passes the
* same checks as after a search.

.param trim_force=-1
.csparam trim_force = {trim_force}

.control
set trim_vdd = "$&trim_vdd"
set trim_temp = "$&trim_temp"
set corner_vdd = "$&corner_vdd"
set trim_force = "$&trim_force"

* the deck's own temperature is the corner's
tran 1n 2n 0 1n uic
let corner_temp = v(p_temp)[0]
set corner_temp = "$&corner_temp"

let force_code = $trim_force
let force_valid = (force_code eq -1) + (force_code ge 0) * (force_code le 15) * (force_code eq floor(force_code))
if force_valid ne 1
  echo "trim: trim_force $trim_force is no code, no figures"
  quit
end

set trim_bits = ( 3 2 1 0 -1 )
if force_code lt 0
  * ----------------------------------------------------------------------------
  * Trim conditions, test mode, code 1000
  * ----------------------------------------------------------------------------
  set state_test = 1
  set state_t3 = 1
  set state_t2 = 0
  set state_t1 = 0
  set state_t0 = 0
  set state_vdd = $trim_vdd
  set trim_code = 0
  option temp = $trim_temp
  alter v_csup dc = $trim_vdd
  alter v_ctest dc = 1
  alter v_cs1 dc = 0
  alter v_cs0 dc = 0

  * The first state comes from a supply ramp, as at power-up, because gmin
  * stepping fails at ss with the servo and the transient fallback does not
  * always recover.
  let supply_step = 0 - $trim_vdd
  alter @v_cramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
  save vdd#branch vcm outip outin outqp outqn
  tran 20n 30e-6 0 50n uic
  set state_from = "supply ramp"
else
  * ----------------------------------------------------------------------------
  * Held code, normal mode at the corner
  * ----------------------------------------------------------------------------
  let code_left = force_code
  foreach bit 3 2 1 0
    let code_bit = floor(code_left / 2^$bit)
    let code_left = code_left - code_bit * 2^$bit
    set state_t$bit = "$&code_bit"
  end
  set state_test = 0
  set state_vdd = $corner_vdd
  set trim_code = "$&force_code"
  set trim_bits = ( -1 )
  set state_from = "power-up at the corner, code $state_t3$state_t2$state_t1$state_t0 held"
  option temp = $corner_temp
  alter v_csup dc = $corner_vdd
  alter v_ctest dc = 0
  alter v_cs1 dc = 0
  alter v_cs0 dc = 0
  alter v_ct3 dc = $state_t3
  alter v_ct2 dc = $state_t2
  alter v_ct1 dc = $state_t1
  alter v_ct0 dc = $state_t0
  let supply_step = 0 - $corner_vdd
  alter @v_cramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
  save vdd#branch vcm outip outin outqp outqn
  tran 20n 30e-6 0 50n uic
end

foreach bit $trim_bits
  * ----------------------------------------------------------------------------
  * Check the settled state and reload from it
  * ----------------------------------------------------------------------------
  let last = length(time) - 1
  let early = length(time) - 21
  let supply_ua = -i(vdd)[last] * 1e6
  let drift = abs(i(vdd)[last] - i(vdd)[early]) / abs(i(vdd)[last])
  let offset = abs(v(outip)[last] - v(outin)[last]) + abs(v(outqp)[last] - v(outqn)[last])
  * A latched output in normal mode is the circuit's own answer, for the
  * AC figures to show, so the offset is checked in test mode only.
  let healthy = (supply_ua gt 150) * (supply_ua lt 2500) * (v(vcm)[last] gt 0.25) * (drift lt 0.01)
  if $state_test = 1
    let healthy = healthy * (offset lt 0.2)
  end
  if healthy ne 1
    echo "trim: no settled state after the $state_from (supply $&supply_ua uA, drift $&drift, offset $&offset V)"
    quit
  end
  echo "trim: settled after the $state_from, supply $&supply_ua uA, drift $&drift"
  wrnodev state.ic
  shell python3 \$ROOT/benches/nodeset.py --both run.sp state.ic state.sp
  source state.sp
  option reltol=1e-3
  if $bit ge 0
    option temp = $trim_temp
  end
  alter v_csup dc = $state_vdd
  alter v_ctest dc = $state_test
  alter v_cs1 dc = 0
  alter v_cs0 dc = 0
  alter v_ct3 dc = $state_t3
  alter v_ct2 dc = $state_t2
  alter v_ct1 dc = $state_t1
  alter v_ct0 dc = $state_t0
  op
  let supply_ua = -i(vdd) * 1e6
  let healthy = (supply_ua gt 150) * (supply_ua lt 2500) * (v(vcm) gt 0.25)
  if healthy ne 1
    echo "trim: no operating point after the $state_from (supply $&supply_ua uA)"
    quit
  end
  if $bit lt 0
    break
  end

  * ----------------------------------------------------------------------------
  * Tester reading
  * ----------------------------------------------------------------------------
  * Each AC run repeats the op just checked, from the same nodesets.
  alter v_ip ac = 0.5
  alter v_in ac = -0.5
  ac lin 1 10e3 10e3
  let gain_pass = mag(v(atest))
  set gain_pass = "$&gain_pass"
  alter v_ip ac = 1
  alter v_in ac = 0
  ac lin 1 0.684e6 0.684e6
  let ratio = mag(v(atest)) / $gain_pass
  alter v_ip ac = 0
  echo "trim bit $bit ratio $&ratio"
  let valid = (ratio gt 0) * (ratio lt 2)
  if valid ne 1
    echo "trim: bit $bit gave ratio $&ratio, which is no tester reading"
    quit
  end
  if ratio gt 0.757
    set state_t$bit = 0
  else
    let trim_code = $trim_code + 2^$bit
    set trim_code = "$&trim_code"
  end

  * ----------------------------------------------------------------------------
  * Next trial code, from the last state
  * ----------------------------------------------------------------------------
  if $bit gt 0
    set state_from = "step to bit $bit"
    if $bit = 3
      set state_t2 = 1
    end
    if $bit = 2
      set state_t1 = 1
    end
    if $bit = 1
      set state_t0 = 1
    end
    alter v_ct3 dc = $state_t3
    alter v_ct2 dc = $state_t2
    alter v_ct1 dc = $state_t1
    alter v_ct0 dc = $state_t0
    save vdd#branch vcm outip outin outqp outqn
    tran 20n 8e-6 0 50n
  end

  * ----------------------------------------------------------------------------
  * The corner in normal mode, from power-up with the code held
  * ----------------------------------------------------------------------------
  * A jump from the trim temperature to -40 C in one transient stopped the
  * time step at slow and cold. The part holds its code in the same way
  * through a power cycle, so the corner state starts from the supply ramp.
  if $bit = 0
    set state_from = "power-up at the corner"
    set state_test = 0
    set state_vdd = $corner_vdd
    shell python3 \$ROOT/benches/nodeset.py --bare run.sp bare.sp
    source bare.sp
    option temp = $corner_temp
    alter v_csup dc = $corner_vdd
    alter v_ctest dc = 0
    alter v_cs1 dc = 0
    alter v_cs0 dc = 0
    alter v_ct3 dc = $state_t3
    alter v_ct2 dc = $state_t2
    alter v_ct1 dc = $state_t1
    alter v_ct0 dc = $state_t0
    let supply_step = 0 - $corner_vdd
    alter @v_cramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
    save vdd#branch vcm outip outin outqp outqn
    tran 20n 30e-6 0 50n uic
  end
end
echo "code = $trim_code"
.endc
