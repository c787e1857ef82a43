hd3: third harmonic of a quadrature tone at +1.0 MHz after trim
* ==============================================================================
* hd3.sp  Quadrature 200 mVppd tone at the IF
* ==============================================================================
* 0.1 V peak differential on each of I and Q, Q lagging. The record from 5 us
* to 15 us is resampled at 5 ns for measure.py.

.include benches/filter.inc
.include benches/pins.inc

v_bip   d_ip  s_ip  dc 0 sin(0  0.05 1e6 0 0   0)
v_bin   d_in  s_in  dc 0 sin(0 -0.05 1e6 0 0   0)
v_bqp   d_qp  s_qp  dc 0 sin(0  0.05 1e6 0 0 -90)
v_bqn   d_qn  s_qn  dc 0 sin(0 -0.05 1e6 0 0 -90)

.include benches/trim.inc

.control
save outip outin outqp outqn
tran 5n 15u 0 10n
linearize v(outip) v(outin) v(outqp) v(outqn)
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
wrdata hd3.txt out_i out_q
.endc
.end
