stability: common-mode loops of the filter nodes and the test buffer
* ==============================================================================
* stability.sp  CMFB and test buffer phase margins
* ==============================================================================
* Every OTA senses its own outputs against vcm, so each node's common mode
* follows the vcm reference through all its CMFB loops in parallel. The return
* ratio of that combined loop is H/(1-H), with H the node's common-mode
* response to the vcm reference. The buffer is read the same way as a
* follower into the pad. Codes 0000, 1000 and 1111 are run.

.include cells/gfsw.sp
.include cells/cbiquad.sp
.include cells/cpole.sp

vdd     vdd   0     {vdd}
v_ct3   c_t3  0     dc 1
v_ct2   c_t2  0     dc 0
v_ct1   c_t1  0     dc 0
v_ct0   c_t0  0     dc 0
b_t3    t3    0     v=v(vdd)*v(c_t3)
b_t2    t2    0     v=v(vdd)*v(c_t2)
b_t1    t1    0     v=v(vdd)*v(c_t1)
b_t0    t0    0     v=v(vdd)*v(c_t0)
xbias   vdd t0 t1 t2 t3 pb nb vcn vcm vdd 0 bias

* vcm reference of the filter cells, with the AC drive
e_ref   vref0 0     vcm 0 1
v_ref   vref  vref0 dc 0 ac 1
e_ip    iip   0     vcm 0 1
e_in    iin   0     vcm 0 1
e_qp    iqp   0     vcm 0 1
e_qn    iqn   0     vcm 0 1
xbiquad iip iin iqp iqn bip bin bqp bqn 0 pb nb vcn vref vdd 0 cbiquad
xpole   bip bin bqp bqn oip oin oqp oqn 0 pb nb vcn vref vdd 0 cpole
c_oip   oip   0     0.5p
c_oin   oin   0     0.5p
c_oqp   oqp   0     0.5p
c_oqn   oqn   0     0.5p

* test buffer into the pad
e_buf   bin0  0     vcm 0 1
v_buf   bufin bin0  dc 0 ac 1
xbuf    bufin atest vdd nb vdd 0 tbuf
c_pad   atest 0     20p
r_pad   atest 0     1meg

.control
let cmfb_worst = 180
let buffer_worst = 180
foreach code 0 8 15
  alter v_ct3 dc = 0
  alter v_ct2 dc = 0
  alter v_ct1 dc = 0
  alter v_ct0 dc = 0
  if $code ge 8
    alter v_ct3 dc = 1
  end
  if $code = 15
    alter v_ct2 dc = 1
    alter v_ct1 dc = 1
    alter v_ct0 dc = 1
  end
  ac dec 30 10k 1g
  foreach node xbiquad.i1 xbiquad.q1 bi bq oi oq
    let follow = (v({$node}p) + v({$node}n)) / 2 / v(vref)
    let loop = follow / (1 - follow)
    let loop_db = db(loop)
    let loop_deg = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase find loop_deg at=unity
    let margin = 180 + phase
    echo "code $code node $node unity $&unity margin $&margin"
    if margin lt cmfb_worst
      let cmfb_worst = margin
    end
  end
  let follow = v(atest) / v(bufin)
  let loop = follow / (1 - follow)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac unity when loop_db=0 fall=1
  meas ac phase find loop_deg at=unity
  let margin = 180 + phase
  echo "code $code buffer unity $&unity margin $&margin"
  if margin lt buffer_worst
    let buffer_worst = margin
  end
end
echo "cmfb_pm_deg = $&cmfb_worst"
echo "buffer_pm_deg = $&buffer_worst"
.endc
.end
