idd: supply current in normal mode after trim
* ==============================================================================
* idd.sp  Normal-mode supply current from a transient
* ==============================================================================

.include benches/filter.inc
.include benches/pins.inc

v_bip   d_ip  s_ip  0
v_bin   d_in  s_in  0
v_bqp   d_qp  s_qp  0
v_bqn   d_qn  s_qn  0

.include benches/trim.inc

.control
save vdd#branch
tran 20n 10u 0 20n
meas tran idd_avg avg i(vdd) from=5u to=10u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
