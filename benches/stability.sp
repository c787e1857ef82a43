stability: common-mode loops of the filter nodes, the test buffer and the Gm servo
* ==============================================================================
* stability.sp  CMFB, test buffer and servo loop gains from loop breaks
* ==============================================================================
* Figures (benches/loopgain.py prints them from the records this deck writes):
*   cmfb_pm_deg    worst phase margin over the common-mode loops of the six
*                  filter nodes (biquad i1, q1, bi, bq and pole oi, oq) and
*                  of the servo's replica outputs (rep, sa and sb) at codes
*                  0000, 1000 and 1111, each node with every OTA whose
*                  outputs sit on it attached and every other loop running
*   buffer_pm_deg  worst phase margin of the test buffer into the pad
*   servo_pm_deg   worst phase margin of the Gm servo of the bias
*   per loop: *_pm_deg_NODE_CODE, *_fu_mhz_NODE_CODE (unity-gain frequency)
*   and *_t0_db_NODE_CODE (loop gain at 100 Hz); *_failed_loops counts loops
*   with no crossing to judge.
*
* The loop break. Each OTA senses its own outputs (gates of its CMFB pairs)
* and drives its trim sinks from its cm net, and the sense gates and the
* drains share the output pin. A series source in the wires of a node cuts
* no CMFB loop, since each loop closes inside its OTA: Tian's double
* injection between the OTAs of node bi and the rest of that node reads only
* the weak coupling through the other nodes (-29 dB at tt, code 1000, no
* crossing), which would pass for a node whose common mode is not held.
* Every CMFB loop passes through its OTA's cm net, so the node's loops are
* broken there, all together, by Blackman's formula at the node:
*     T = Z_held / Z_closed - 1
* Z_closed is the node's common-mode impedance with every loop running, and
* Z_held the same with the cm nets of all OTAs on that node held at AC
* ground (c_h* altered to 1 F). With the node's common mode shorted the
* loops sense nothing, so the formula has no short-circuit term. The
* injection is common mode only (half the test current into each net of the
* pair), so the differential signal is undisturbed. Two AC runs per node and
* code, from one operating point per code. The buffer is read the same way
* at the pad, with its mirror node x and its input pair tail s held, which
* cuts the follower loop through the input pair and leaves the Miller loop
* of the output stage in place. The servo is read differentially at its
* hold capacitor (sa against sb), with the steering output sc held, which is
* the one net that every path from sa and sb back to them passes through.
* The replica's output common mode (rep) is read at sa and sb with its own
* cm net and sc held together. Its CMFB alone leaves a loop through sc and
* pb that resonates near 80 kHz in Z_held, so the phase of T is ambiguous
* there, and held together the two loops read as one plain loop.
*
* This was checked against Tian's double injection on a copy of the OTA
* whose CMFB sense gates had pins of their own: series sources in both sense
* wires of a node, a voltage and a current injection in two AC runs. At tt,
* nodes i1 and bi at codes 1000 and 1111, the return ratios agree at low
* frequency and the margins within 1.6 deg. The buffer margin agrees with
* the follower read as H/(1-H) within 0.3 deg.
*
* Reading the figures. A loop gain not above 0 dB at 100 Hz means the node's
* common mode is not held, a real circuit fault; a loop still above 0 dB at
* 1 GHz has no crossing to judge. Either is printed plainly and given a
* margin of 0 deg, so that it fails the row and the other loops are still
* read. A loop gain that is negative at low frequency (-180 deg) means that
* with this node's CMFB held, the rest of the filter leaves its common mode
* unstable (the Gm cells pass input common mode to their outputs, and two
* of them in a ring of two nodes make positive feedback); this node's CMFB
* then holds it alone, and its gain at 100 Hz is how much it has to spare.
*
* The state. Code 1000 from a supply ramp at the corner in normal mode, as
* at power-up, then 1111 and 0000 each by a short transient from it, the
* deck reloaded with nodesets and .ic cards from the settled state
* (benches/nodeset.py), so
* every later operating point converges by Newton alone. The run stops
* without figures on a nan, a dead or runaway supply, vcm out of its band,
* an unsettled state, a held net that is not in the netlist, or an AC run
* whose operating point is not the one checked.

.include benches/filter.inc
.include benches/pins.inc

* inputs at vcm through the 1 kOhm mixer resistors
v_bip   d_ip  s_ip  0
v_bin   d_in  s_in  0
v_bqp   d_qp  s_qp  0
v_bqn   d_qn  s_qn  0

* ------------------------------------------------------------------------------
* Test buffer into the pad
* ------------------------------------------------------------------------------
* The filter's own buffer is off in normal mode, so a second one on the same
* nb line is enabled here, with its input at vcm and its own ammeter.
v_tsup  vdd   vddt  0
e_tin   tin   0     vcm 0 1
xtb     tin   tout  vddt xdut.nb vddt 0 tbuf
c_tpad  tout  0     20p
r_tpad  tout  0     1meg

* ------------------------------------------------------------------------------
* Injections and holds
* ------------------------------------------------------------------------------
* i_*p and i_*n put half the test current into each net of a node pair, so
* the injection is common mode only. c_h* hold a cm net at AC ground when
* altered to 1 F; at 1e-18 F they are nothing. All stay at 0 A DC, so the
* operating point and the nodesets are those of the circuit alone.
i_i1p   0  xdut.xbiquad.i1p  dc 0 ac 0
i_i1n   0  xdut.xbiquad.i1n  dc 0 ac 0
i_q1p   0  xdut.xbiquad.q1p  dc 0 ac 0
i_q1n   0  xdut.xbiquad.q1n  dc 0 ac 0
i_bip   0  xdut.bip          dc 0 ac 0
i_bin   0  xdut.bin          dc 0 ac 0
i_bqp   0  xdut.bqp          dc 0 ac 0
i_bqn   0  xdut.bqn          dc 0 ac 0
i_oip   0  outip             dc 0 ac 0
i_oin   0  outin             dc 0 ac 0
i_oqp   0  outqp             dc 0 ac 0
i_oqn   0  outqn             dc 0 ac 0
i_padp  0  tout              dc 0 ac 0
i_padn  0  tout              dc 0 ac 0
i_holdp 0  xdut.xbias.sa     dc 0 ac 0
i_holdn xdut.xbias.sb  0     dc 0 ac 0
i_repp  0  xdut.xbias.sa     dc 0 ac 0
i_repn  0  xdut.xbias.sb     dc 0 ac 0

* OTAs with outputs on biquad node i1
c_hgm1i   xdut.xbiquad.xgm1i.cm   0  1e-18
c_hgm2i   xdut.xbiquad.xgm2i.cm   0  1e-18
c_hgm4i   xdut.xbiquad.xgm4i.cm   0  1e-18
c_hgf1qi  xdut.xbiquad.xgf1qi.cm  0  1e-18
* biquad node q1
c_hgm1q   xdut.xbiquad.xgm1q.cm   0  1e-18
c_hgm2q   xdut.xbiquad.xgm2q.cm   0  1e-18
c_hgm4q   xdut.xbiquad.xgm4q.cm   0  1e-18
c_hgf1iq  xdut.xbiquad.xgf1iq.cm  0  1e-18
* biquad output bi
c_hgm3i   xdut.xbiquad.xgm3i.cm   0  1e-18
c_hgf2qi  xdut.xbiquad.xgf2qi.cm  0  1e-18
* biquad output bq
c_hgm3q   xdut.xbiquad.xgm3q.cm   0  1e-18
c_hgf2iq  xdut.xbiquad.xgf2iq.cm  0  1e-18
* pole output oi
c_hgm5i   xdut.xpole.xgm5i.cm     0  1e-18
c_hgm6i   xdut.xpole.xgm6i.cm     0  1e-18
c_hgf3qi  xdut.xpole.xgf3qi.cm    0  1e-18
* pole output oq
c_hgm5q   xdut.xpole.xgm5q.cm     0  1e-18
c_hgm6q   xdut.xpole.xgm6q.cm     0  1e-18
c_hgf3iq  xdut.xpole.xgf3iq.cm    0  1e-18
* buffer mirror node and input pair tail
c_hbx     xtb.x                   0  1e-18
c_hbs     xtb.s                   0  1e-18
* servo steering output
c_hsc     xdut.xbias.sc           0  1e-18
* replica OTA of the servo, outputs sa and sb
c_hrep    xdut.xbias.xrep.cm      0  1e-18

.control
set num_threads = 1
option keepopinfo
set corner_vdd = "$&corner_vdd"

* ------------------------------------------------------------------------------
* Loops
* ------------------------------------------------------------------------------
* Loop l is read at its node pair (p and n nets, one net twice for the pad)
* with its injection sources; its held cm nets are listed by name below.
set loop_name = ( i1 q1 bi bq oi oq pad hold rep )
set loop_kind = ( cmfb cmfb cmfb cmfb cmfb cmfb buffer servo cmfb )
set loop_pnet = ( xdut.xbiquad.i1p xdut.xbiquad.q1p xdut.bip xdut.bqp outip outqp tout xdut.xbias.sa xdut.xbias.sa )
set loop_nnet = ( xdut.xbiquad.i1n xdut.xbiquad.q1n xdut.bin xdut.bqn outin outqn tout xdut.xbias.sb xdut.xbias.sb )
* +1 sums the pair for a common-mode port, -1 takes its difference
set loop_sign = ( 1 1 1 1 1 1 1 -1 1 )
set held_nets = ( xdut.xbiquad.xgm1i.cm xdut.xbiquad.xgm2i.cm xdut.xbiquad.xgm4i.cm xdut.xbiquad.xgf1qi.cm )
set held_nets = ( $held_nets xdut.xbiquad.xgm1q.cm xdut.xbiquad.xgm2q.cm xdut.xbiquad.xgm4q.cm xdut.xbiquad.xgf1iq.cm )
set held_nets = ( $held_nets xdut.xbiquad.xgm3i.cm xdut.xbiquad.xgf2qi.cm xdut.xbiquad.xgm3q.cm xdut.xbiquad.xgf2iq.cm )
set held_nets = ( $held_nets xdut.xpole.xgm5i.cm xdut.xpole.xgm6i.cm xdut.xpole.xgf3qi.cm )
set held_nets = ( $held_nets xdut.xpole.xgm5q.cm xdut.xpole.xgm6q.cm xdut.xpole.xgf3iq.cm xtb.x xtb.s xdut.xbias.sc )
set held_nets = ( $held_nets xdut.xbias.xrep.cm )
set sweep = ( dec 10 100 1g )
echo "* loops of benches/stability.sp: kind name code file" > stability.loops

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* Code 1000 comes from a supply ramp at the corner in normal mode, as at
* power-up, and 1111 and 0000 each from the settled state of 1000.
set code_t3   = ( 1    1    0    )
set code_t2   = ( 0    1    0    )
set code_t1   = ( 0    1    0    )
set code_t0   = ( 0    1    0    )
set code_from = ( power-up 1000 1000 )
foreach c 1 2 3
  set code = "$code_t3[$c]$code_t2[$c]$code_t1[$c]$code_t0[$c]"
  if $c = 3
    remcirc
    source state_1000.sp
    option reltol=1e-3
  end

  * ----------------------------------------------------------------------------
  * Settle into the state and reload from it
  * ----------------------------------------------------------------------------
  alter v_csup dc = $corner_vdd
  alter v_ctest dc = 0
  alter v_ct3 dc = $code_t3[$c]
  alter v_ct2 dc = $code_t2[$c]
  alter v_ct1 dc = $code_t1[$c]
  alter v_ct0 dc = $code_t0[$c]
  save vdd#branch v_tsup#branch vcm
  if $c = 1
    let supply_step = 0 - $corner_vdd
    alter @v_cramp[pwl] = [ 0 $&supply_step 1e-6 0 ]
    tran 20n 30e-6 0 50n uic
  else
    tran 20n 12e-6 0 50n
  end
  let last = length(time) - 1
  let early = length(time) - 21
  let supply_ua = (-i(vdd)[last] - i(v_tsup)[last]) * 1e6
  let drift = abs(i(vdd)[last] - i(vdd)[early]) / abs(i(vdd)[last])
  let healthy = (supply_ua gt 150) * (supply_ua lt 2500) * (v(vcm)[last] gt 0.25) * (drift lt 0.01)
  if healthy ne 1
    echo "stability: code $code from $code_from[$c], no settled state (supply $&supply_ua uA, drift $&drift), no figures"
    quit
  end
  wrnodev state.ic
  shell python3 \$ROOT/benches/nodeset.py --both run.sp state.ic state.sp
  if $c = 1
    shell cp state.sp state_1000.sp
  end
  remcirc
  source state.sp
  option reltol=1e-3
  option keepopinfo
  alter v_csup dc = $corner_vdd
  alter v_ctest dc = 0
  alter v_ct3 dc = $code_t3[$c]
  alter v_ct2 dc = $code_t2[$c]
  alter v_ct1 dc = $code_t1[$c]
  alter v_ct0 dc = $code_t0[$c]

  * ----------------------------------------------------------------------------
  * Operating point
  * ----------------------------------------------------------------------------
  op
  let supply_ua = (-i(vdd) - i(v_tsup)) * 1e6
  let buffer_ua = i(v_tsup) * 1e6
  let vcm_dc = v(vcm)
  let nodes = v(xdut.xbiquad.i1p) + v(xdut.xbiquad.i1n) + v(xdut.xbiquad.q1p) + v(xdut.xbiquad.q1n)
  let nodes = nodes + v(xdut.bip) + v(xdut.bin) + v(xdut.bqp) + v(xdut.bqn)
  let nodes = nodes + v(outip) + v(outin) + v(outqp) + v(outqn) + v(tout)
  let healthy = (supply_ua gt 150) * (supply_ua lt 2500) * (buffer_ua gt 20) * (buffer_ua lt 1000)
  let healthy = healthy * (vcm_dc gt 0.25) * (vcm_dc lt $corner_vdd - 0.25) * (abs(nodes) lt 100)
  * a held net that is not in the netlist would float at 0 V and hold nothing
  foreach net $held_nets
    let healthy = healthy * (v({$net}) gt 0.05) * (v({$net}) lt $corner_vdd - 0.05)
  end
  if healthy ne 1
    echo "stability: code $code, operating point out of its band (supply $&supply_ua uA, buffer $&buffer_ua uA, vcm $&vcm_dc V), no figures"
    quit
  end
  set supply_ua = "$&supply_ua"
  let cm_i1 = ((v(xdut.xbiquad.i1p) + v(xdut.xbiquad.i1n)) / 2 - vcm_dc) * 1e3
  let cm_q1 = ((v(xdut.xbiquad.q1p) + v(xdut.xbiquad.q1n)) / 2 - vcm_dc) * 1e3
  let cm_bi = ((v(xdut.bip) + v(xdut.bin)) / 2 - vcm_dc) * 1e3
  let cm_bq = ((v(xdut.bqp) + v(xdut.bqn)) / 2 - vcm_dc) * 1e3
  let cm_oi = ((v(outip) + v(outin)) / 2 - vcm_dc) * 1e3
  let cm_oq = ((v(outqp) + v(outqn)) / 2 - vcm_dc) * 1e3
  let buf_offset = (v(tout) - v(tin)) * 1e3
  echo "stability code $code: filter $&supply_ua uA, buffer $&buffer_ua uA, vcm $&vcm_dc V"
  echo "stability code $code: node common mode from vcm in mV: i1 $&cm_i1, q1 $&cm_q1, bi $&cm_bi, bq $&cm_bq, oi $&cm_oi, oq $&cm_oq; buffer offset $&buf_offset mV"

  * ----------------------------------------------------------------------------
  * Two AC runs per loop: every loop closed, then this loop's cm nets held
  * ----------------------------------------------------------------------------
  * 1 A of test current in all, common mode at a node pair and in at sa and
  * out at sb for the servo, so zcm is the port's impedance up to a fixed
  * scale; the record holds Z_closed and Z_held for benches/loopgain.py.
  foreach l 1 2 3 4 5 6 7 8 9
    set name = $loop_name[$l]
    set pnet = $loop_pnet[$l]
    set nnet = $loop_nnet[$l]
    if $l = 1
      set held = ( c_hgm1i c_hgm2i c_hgm4i c_hgf1qi )
    end
    if $l = 2
      set held = ( c_hgm1q c_hgm2q c_hgm4q c_hgf1iq )
    end
    if $l = 3
      set held = ( c_hgm3i c_hgf2qi )
    end
    if $l = 4
      set held = ( c_hgm3q c_hgf2iq )
    end
    if $l = 5
      set held = ( c_hgm5i c_hgm6i c_hgf3qi )
    end
    if $l = 6
      set held = ( c_hgm5q c_hgm6q c_hgf3iq )
    end
    if $l = 7
      set held = ( c_hbx c_hbs )
    end
    if $l = 8
      set held = ( c_hsc )
    end
    if $l = 9
      set held = ( c_hrep c_hsc )
    end
    alter i_{$name}p ac = 0.5
    alter i_{$name}n ac = 0.5
    foreach run 1 2
      if $run = 2
        foreach h $held
          alter $h c = 1
        end
      end
      ac $sweep
      set acplot = $curplot
      let zcm = (v({$pnet}) + $loop_sign[$l] * v({$nnet})) / 2
      * the operating point of this run, kept by keepopinfo, must be the one checked
      setplot previous
      let drift = abs((-i(vdd) - i(v_tsup)) * 1e6 / $supply_ua - 1)
      let same = drift lt 1e-3
      if same ne 1
        echo "stability: code $code loop $name run $run, the AC run's operating point moved ($&drift of the supply), no figures"
        quit
      end
      setplot $acplot
      set plot_$run = $acplot
    end
    wrdata stability_{$name}_{$code}.txt {$plot_1}.zcm {$plot_2}.zcm
    echo "$loop_kind[$l] $name $code stability_{$name}_{$code}.txt" >> stability.loops
    foreach h $held
      alter $h c = 1e-18
    end
    alter i_{$name}p ac = 0
    alter i_{$name}n ac = 0
  end
  destroy all
end

* the manifest counts only when the deck got here: a run stopped above
* leaves it without this line, and benches/loopgain.py prints no figure
echo "done" >> stability.loops
.endc
.end
