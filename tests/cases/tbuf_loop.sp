tbuf loop gain, flatness, settling and current over corners
* ==============================================================================
* tbuf_loop.sp  tbuf loop gain, flatness, settling, current
* ==============================================================================
* Run from a scratch folder: ngspice -b <root>/tests/cases/tbuf_loop.sp
* Each condition rebuilds the circuit, because the process needs its own
* models. ss_trim and ff_trim are the trim conditions (1.2 V, 27 C).

.control
setcs moslib = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
setcs caplib = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
set corners = ( tt ss_cold ss_hot ff_cold ff_hot ss_trim ff_trim )
set procs   = ( tt ss      ss     ff      ff     ss      ff      )
set caps    = ( typ wcs    wcs    bcs     bcs    wcs     bcs     )
set vdds    = ( 1.20 1.08  1.08   1.32    1.32   1.20    1.20    )
set tcorners   = ( 27 -40     85     -40     85     27      27      )

* Open-loop copy for the inductor break, made from the cell itself
shell sed -n -e "/^xinn/s/ out / fb /" -e "s/^.subckt tbuf in out/.subckt tbuf_open in out fb/" -e "s/^.ends tbuf/.ends tbuf_open/" -e "w tbuf_open.sp" $inputdir/../../cells/tbuf.sp

let i = 1
while i le 7
  set corner = $corners[$&i]
  set proc   = $procs[$&i]
  set cap    = $caps[$&i]
  set vsup   = $vdds[$&i]
  set tcorner = $tcorners[$&i]
  echo .lib $moslib mos_$proc > corner.inc
  echo .lib $caplib cap_$cap >> corner.inc
  echo .include $inputdir/../../cells/inv.sp >> corner.inc
  echo .include $inputdir/../../cells/tbuf.sp >> corner.inc
  echo .include tbuf_open.sp >> corner.inc

  foreach k 0.5 1 2
    foreach shift 0 -0.1 0.1
      circbyline tbuf loop
      circbyline .include corner.inc
      circbyline .temp $tcorner
      circbyline .options method=gear reltol=1e-4
      circbyline vsup vdd 0 $vsup
      circbyline ven en 0 $vsup
      circbyline inb vdd nb {$k*0.48u}
      circbyline xnb nb nb 0 0 sg13_lv_nmos w=1.2u l=4u
      circbyline irep pd 0 {$k*0.6u}
      circbyline xrep pd pd vdd vdd sg13_lv_pmos w=3u l=2u
      circbyline vshift pd cm 0.2
      circbyline vsig vcm cm $shift
      circbyline vin in vcm dc 0 ac 1
      circbyline xbuf in out en nb vdd 0 tbuf
      circbyline cpad out 0 20p
      circbyline rpad out 0 1meg
      circbyline xopen vcm outo fb en nb vdd 0 tbuf_open
      circbyline lbreak outo fb 1e6
      circbyline cinj fb inj 1
      circbyline vinj inj 0 dc 0 ac 1
      circbyline cpado outo 0 20p
      circbyline rpado outo 0 1meg
      circbyline .end
      op
      let vcm_dc = v(vcm)
      let offset_mv = (v(out) - v(in)) * 1e3
      echo tbuf_dc corner=$corner k=$k vin=$&vcm_dc offset_mv=$&offset_mv
      ac dec 40 1k 1g
      let follower = v(out) / v(in)
      let loopgain = follower / (1 - follower)
      let gain_db = db(loopgain)
      let phase_deg = 180 / pi * cph(loopgain)
      meas ac unity_hz when gain_db=0 fall=1
      meas ac phase_unity find phase_deg at=unity_hz
      let broken = -v(outo) / v(fb)
      let broken_db = db(broken)
      let broken_deg = 180 / pi * cph(broken)
      meas ac unity_open when broken_db=0 fall=1
      meas ac phase_open find broken_deg at=unity_open
      let flat = db(follower)
      meas ac flat_dc find flat at=1k
      meas ac flat_684 find flat at=684k
      meas ac peak_db max flat
      let pm = 180 + phase_unity
      let pm_open = 180 + phase_open
      let fu = unity_hz / 1e6
      let droop = flat_684 - flat_dc
      let peak = peak_db - flat_dc
      echo tbuf_loop corner=$corner k=$k shift=$shift fu_mhz=$&fu pm_deg=$&pm pm_break_deg=$&pm_open droop_684k_db=$&droop peaking_db=$&peak
      remcirc
    end

    * 50 mV step and supply current, on then off
    circbyline tbuf step
    circbyline .include corner.inc
    circbyline .temp $tcorner
    circbyline .options method=gear reltol=1e-4
    circbyline vsup vdd 0 $vsup
    circbyline vbuf vddb 0 $vsup
    circbyline ven en 0 pwl(0 $vsup 12u $vsup 12.1u 0)
    circbyline inb vdd nb {$k*0.48u}
    circbyline xnb nb nb 0 0 sg13_lv_nmos w=1.2u l=4u
    circbyline irep pd 0 {$k*0.6u}
    circbyline xrep pd pd vdd vdd sg13_lv_pmos w=3u l=2u
    circbyline vshift pd vcm 0.2
    circbyline vin in vcm pwl(0 0 2u 0 2.001u 50m)
    circbyline xbuf in out en nb vddb 0 tbuf
    circbyline cpad out 0 20p
    circbyline rpad out 0 1meg
    circbyline .end
    tran 5n 24u
    meas tran out_end find v(out) at=10u
    let error = abs(v(out) - out_end)
    meas tran settled when error=0.5m fall=last from=2u to=10u
    meas tran idd_on avg i(vbuf) from=9u to=12u
    meas tran idd_off avg i(vbuf) from=20u to=24u
    let settle_us = (settled - 2u) * 1e6
    let ion = -idd_on * 1e6
    let ioff = -idd_off * 1e6
    echo tbuf_step corner=$corner k=$k settle_1pct_us=$&settle_us idd_ua=$&ion off_ua=$&ioff
    remcirc
  end
  let i = i + 1
end
.endc
.end
