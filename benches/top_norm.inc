* ==============================================================================
* top_norm.inc  Normal-mode transient with the code written through load
* ==============================================================================
* From power-up, a quadrature tone at +1.0 MHz, then its image from 38 us
* (t0 + 21 us). The outputs are resampled at 5 ns into top.txt for
* measure.py, and the last state is kept in normal.ic for the AC run.

.control
alter v_mode dc = 1
let supply_step = 0 - $&corner_vdd
alter @v_cramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
save outip outin outqp outqn c_test c_t3 c_t2 c_t1 c_t0
tran 20n 50u 0 20n uic
meas tran bit3 find v(c_t3) at=49u
meas tran bit2 find v(c_t2) at=49u
meas tran bit1 find v(c_t1) at=49u
meas tran bit0 find v(c_t0) at=49u
meas tran test_level find v(c_test) at=49u
let code = 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let normal = test_level lt 0.5
echo "loaded_code = $&code"
echo "loaded_normal = $&normal"
linearize v(outip) v(outin) v(outqp) v(outqn)
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
wrdata top.txt out_i out_q
wrnodev normal.ic
.endc
