* ==============================================================================
* top_cal.inc  Calibration transient with the tester model
* ==============================================================================
* The run starts at power-up with the supply ramped over 1 us, and the times
* below are those of top_logic.inc with t0 = 17 us. The tester stops the
* transient after each tone window, compares the tone amplitude at atest
* with 0.757 times the passband gain from the step, and sets flag
* 1.4 us before the strobe.

.control
save atest c_test c_t3 c_t2 c_t1 c_t0 done range_error
let supply_step = 0 - $&trim_vdd
alter @v_cramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
stop when time = 44.9u
stop when time = 66.9u
stop when time = 88.9u
stop when time = 110.9u
tran 20n 116u 0 20n uic

* Passband gain per volt of differential input from the chopped step, and
* the tone's gain per volt of single-ended drive, as in benches/trim.inc.
meas tran level_first avg v(atest) from=25u to=26u
meas tran level_minus avg v(atest) from=29u to=30u
meas tran level_last avg v(atest) from=33u to=34u
let step_gain = ((level_first + level_last) / 2 - level_minus) / 2 / 0.025
echo "tester step_gain $&step_gain"
set step_gain = "$&step_gain"

* one decision per tone window
set window = 39u
foreach decision 0 1 2 3
  if $decision gt 0
    resume
  end
  let window_end = $window + 5.848e-6
  meas tran tone_high max v(atest) from=$window to=$&window_end
  meas tran tone_low min v(atest) from=$window to=$&window_end
  let ratio = (tone_high - tone_low) / 2 / 0.01 / $step_gain
  echo "tester decision $decision ratio $&ratio"
  if ratio gt 0.757
    alter v_flag dc = 1
  else
    alter v_flag dc = 0
  end
  let next_window = $window + 22e-6
  set window = "$&next_window"
end
resume

meas tran bit3 find v(c_t3) at=115.8u
meas tran bit2 find v(c_t2) at=115.8u
meas tran bit1 find v(c_t1) at=115.8u
meas tran bit0 find v(c_t0) at=115.8u
meas tran done_level find v(done) at=115.8u
meas tran test_level find v(c_test) at=115.8u
meas tran error_level find v(range_error) at=115.8u
let code = 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let trim_done = (done_level gt 0.5) * (test_level lt 0.5)
echo "calibrated_code = $&code"
let range_flag = error_level gt 0.5
echo "calibrated_done = $&trim_done"
echo "calibrated_range_error = $&range_flag"
.endc
