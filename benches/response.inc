* ==============================================================================
* response.inc  Wanted and image sideband response of the trimmed filter
* ==============================================================================
* Q inputs lag I by 90 deg for the wanted sideband at +f and lead it for the
* image at -f. Both outputs are differential; the worse of I and Q counts.
* Prints irr_db, fc_mhz and ripple_db from the operating point the bench has
* set up and checked.

* plot_data = 1 also writes both sidebands over 0.1 to 2.5 MHz for tools/plots.py
.param plot_data=0
.csparam plot_data = {plot_data}

.control
* wanted sideband, 10 kHz steps through the ripple band
alter v_ip ac = 0.5
alter v_in ac = -0.5
alter @v_qp[acphase] = -90
alter @v_qn[acphase] = 90
alter v_qp ac = 0.5
alter v_qn ac = 0.5
ac lin 241 0.1e6 2.5e6
set wanted_plot = $curplot
let wanted_i = db(v(outip) - v(outin))
let wanted_q = db(v(outqp) - v(outqn))
meas ac wanted_i_1m find wanted_i at=1e6
meas ac wanted_q_1m find wanted_q at=1e6
set wanted_i_1m = "$&wanted_i_1m"
set wanted_q_1m = "$&wanted_q_1m"
let relative_i = wanted_i - wanted_i_1m
meas ac lower_edge when relative_i = -3 rise=1
meas ac upper_edge when relative_i = -3 fall=last
let fc_mhz = (lower_edge + upper_edge) / 2 / 1e6
set fc_mhz = "$&fc_mhz"

* ripple over the fixed band, 0.4 to 1.6 MHz
let in_band = (frequency ge 0.4e6) * (frequency le 1.6e6)
let band_i = wanted_i * in_band - 1000 * (1 - in_band)
let band_q = wanted_q * in_band - 1000 * (1 - in_band)
let low_i = wanted_i * in_band + 1000 * (1 - in_band)
let low_q = wanted_q * in_band + 1000 * (1 - in_band)
let ripple_i = vecmax(band_i) - vecmin(low_i)
let ripple_q = vecmax(band_q) - vecmin(low_q)
let ripple_db = ripple_i
if ripple_q gt ripple_i
  let ripple_db = ripple_q
end
set ripple_db = "$&ripple_db"

* image sideband
alter @v_qp[acphase] = 90
alter @v_qn[acphase] = -90
ac lin 1 1e6 1e6
let image_i = db(v(outip) - v(outin))
let image_q = db(v(outqp) - v(outqn))
let irr_i = $wanted_i_1m - image_i
let irr_q = $wanted_q_1m - image_q
let irr_db = irr_i
if irr_q lt irr_i
  let irr_db = irr_q
end
echo "irr_db = $&irr_db"
echo "fc_mhz = $fc_mhz"
echo "ripple_db = $ripple_db"

* sidebands for the plots
if $&plot_data = 1
  ac lin 241 0.1e6 2.5e6
  let image_i = db(v(outip) - v(outin))
  wrdata response.txt {$wanted_plot}.wanted_i image_i
end
.endc
