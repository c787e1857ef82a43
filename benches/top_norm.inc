* ==============================================================================
* top_norm.inc  Normal-mode transient with the code written through load
* ==============================================================================
* A quadrature tone at +1.0 MHz, then its image from 15 us. The outputs are
* resampled at 5 ns into top.txt for measure.py.

.control
alter v_mode dc = 1
save outip outin outqp outqn c_test c_t3 c_t2 c_t1 c_t0
tran 20n 28u 0 20n
meas tran bit3 find v(c_t3) at=27u
meas tran bit2 find v(c_t2) at=27u
meas tran bit1 find v(c_t1) at=27u
meas tran bit0 find v(c_t0) at=27u
meas tran test_level find v(c_test) at=27u
let code = 8*(bit3 gt 0.5) + 4*(bit2 gt 0.5) + 2*(bit1 gt 0.5) + (bit0 gt 0.5)
let normal = test_level lt 0.5
echo "loaded_code = $&code"
echo "loaded_normal = $&normal"
linearize v(outip) v(outin) v(outqp) v(outqn)
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
wrdata top.txt out_i out_q
.endc
