startup: bias settling after fast and slow supply ramps and an en edge
* ==============================================================================
* startup.sp  Start-up of the whole filter from all nodes at zero
* ==============================================================================
* Three transients from zero with uic: a 1 us supply ramp, a 100 us supply
* ramp, and en rising at 20 us with the supply already up. The bias current is
* read as the supply current of the whole filter in normal mode at the trim
* code of parameter code (1000 unless set), since every branch of it is a copy
* of the bias lines. settle_us is the last time the current is more than 5 %
* from its final value, counted from the end of the ramp or from the en edge;
* the worst of the three is printed.

.include benches/dut.inc

.param tramp=1u ten=20u en0=1
.param code=8

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------
* The ramp has a breakpoint every 5 %, which bounds the time step while the
* devices come out of weak inversion. At 100 ns a step over the fast ramp
* failed with slow devices and fast passives at -40 C.
v_sup   vdd      0  pwl(0 0
+       {tramp*0.05} {vdd*0.05} {tramp*0.1} {vdd*0.1} {tramp*0.15} {vdd*0.15} {tramp*0.2} {vdd*0.2}
+       {tramp*0.25} {vdd*0.25} {tramp*0.3} {vdd*0.3} {tramp*0.35} {vdd*0.35} {tramp*0.4} {vdd*0.4}
+       {tramp*0.45} {vdd*0.45} {tramp*0.5} {vdd*0.5} {tramp*0.55} {vdd*0.55} {tramp*0.6} {vdd*0.6}
+       {tramp*0.65} {vdd*0.65} {tramp*0.7} {vdd*0.7} {tramp*0.75} {vdd*0.75} {tramp*0.8} {vdd*0.8}
+       {tramp*0.85} {vdd*0.85} {tramp*0.9} {vdd*0.9} {tramp*0.95} {vdd*0.95} {tramp*1} {vdd*1})
* en0 = 1 ties en to the supply; en0 = 0 holds it low until ten.
v_cen   c_en     0  pwl(0 {en0} {ten} {en0} {ten+10n} 1)
b_en    en       0  v=v(vdd)*v(c_en)
* t3 is driven and t2 to t0 go through 10k, each to its bit of code.
b_t3    t3       0  v=v(vdd)*floor(code/8)
r_t2    t2    l_t2  10k
r_t1    t1    l_t1  10k
r_t0    t0    l_t0  10k
b_t2    l_t2     0  v=v(vdd)*(floor(code/4)-2*floor(code/8))
b_t1    l_t1     0  v=v(vdd)*(floor(code/2)-2*floor(code/4))
b_t0    l_t0     0  v=v(vdd)*(code-2*floor(code/2))
r_test  test     0  10k
r_sel1  sel1     0  10k
r_sel0  sel0     0  10k

* ------------------------------------------------------------------------------
* Inputs at vcm through the 1 kOhm of dut.inc
* ------------------------------------------------------------------------------
v_bip   d_ip  s_ip  0
v_bin   d_in  s_in  0
v_bqp   d_qp  s_qp  0
v_bqn   d_qn  s_qn  0

.control
set num_threads=1
set worst = 0
set failed = 0

foreach case 1 2 3
  if $case = 1
    set name = fast
    alterparam tramp=1u
    alterparam en0=1
    set tstop = 40u
    set tstart = 1u
  end
  if $case = 2
    set name = slow
    alterparam tramp=100u
    alterparam en0=1
    set tstop = 140u
    set tstart = 100u
  end
  if $case = 3
    set name = en
    alterparam tramp=1u
    alterparam en0=0
    set tstop = 60u
    set tstart = 20u
  end
  reset
  save v_sup#branch
  tran 20n $tstop 0 100n uic
  let t_end = time[length(time)-1]
  let t_a = t_end - 5u
  let t_b = t_end - 10u
  let idd = -v_sup#branch
  meas tran i_final avg idd from=$&t_a to=$&t_end
  meas tran i_before avg idd from=$&t_b to=$&t_a
  if (abs(i_before - i_final) lt 0.01*i_final) and (i_final gt 100u)
    let last_bad = -1
    let out_of_band = time * (abs(idd - i_final) gt 0.05*i_final)
    let last_bad = vecmax(out_of_band)
    if last_bad lt 0
      echo "startup case $name: the settling time could not be computed"
      set failed = 1
    end
    let settle = (last_bad - $tstart) * 1e6
    if settle lt 0
      let settle = 0
    end
    let final_ua = i_final * 1e6
    echo "startup case $name: settles in $&settle us to $&final_ua uA"
    if settle gt $worst
      set worst = "$&settle"
    end
    if $case = 3
      meas tran i_off avg idd from=10u to=19u
      let off_ua = i_off * 1e6
      echo "idd_off_ua = $&off_ua"
    end
  else
    echo "startup case $name: did not settle (final $&i_final A, 5 us before $&i_before A)"
    set failed = 1
  end
end

if $failed = 0
  echo "settle_us = $worst"
end
.endc
.end
