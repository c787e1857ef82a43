amux decoding, isolation and twin loading over corners
* ==============================================================================
* amux_select.sp  amux decoding, isolation and twin loading
* ==============================================================================
* Run from a scratch folder: ngspice -b <root>/tests/cases/amux_select.sp
* Each corner rebuilds the circuit, because the process needs its own models.
* Inputs sit at distinct levels, so the output names the closed switch. out
* hangs on 10 MOhm to 0.55 V, so with every switch open it reads 0.55 V.

.control
setcs modlib = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
setcs caplib = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
set corners = ( tt ss_cold ss_hot ff_cold ff_hot )
set procs   = ( tt ss      ss     ff      ff     )
set caps    = ( typ wcs    wcs    bcs     bcs    )
set vdds    = ( 1.20 1.08  1.08   1.32    1.32   )
set tcorners = ( 27 -40    85     -40     85     )

let i = 1
while i le 5
  set corner = $corners[$&i]
  set proc   = $procs[$&i]
  set cap    = $caps[$&i]
  set vsup   = $vdds[$&i]
  set tcorner = $tcorners[$&i]
  echo .lib $modlib mos_$proc > corner.inc
  echo .lib $caplib cap_$cap >> corner.inc
  echo .include $inputdir/../../cells/inv.sp >> corner.inc
  echo .include $inputdir/../../cells/tgate.sp >> corner.inc
  echo .include $inputdir/../../cells/amux.sp >> corner.inc

  * selection, code by code, then disabled (code 4)
  foreach code 0 1 2 3 4
    let s0 = 0
    let s1 = 0
    let enable = $vsup
    if $code = 1
      let s0 = $vsup
    end
    if $code = 2
      let s1 = $vsup
    end
    if $code = 3
      let s0 = $vsup
      let s1 = $vsup
    end
    if $code = 4
      let enable = 0
    end
    circbyline amux select
    circbyline .include corner.inc
    circbyline .temp $tcorner
    circbyline vsup vdd 0 $vsup
    circbyline vs0 sel0 0 $&s0
    circbyline vs1 sel1 0 $&s1
    circbyline ven en 0 $&enable
    circbyline v0 in0 0 0.40
    circbyline v1 in1 0 0.50
    circbyline v2 in2 0 0.60
    circbyline v3 in3 0 0.70
    circbyline vt twin 0 0.60
    circbyline vpark park 0 0.55
    circbyline rpark out park 10meg
    circbyline xdut in0 in1 in2 in3 twin sel0 sel1 en out vdd 0 amux
    circbyline .end
    op
    let vout = v(out)
    let idd_na = -i(vsup) * 1e9
    echo amux_select corner=$corner code=$code out=$&vout idd_na=$&idd_na
    remcirc
  end

  * load on each tapped node with the mux idle
  circbyline amux load
  circbyline .include corner.inc
  circbyline .temp $tcorner
  circbyline vsup vdd 0 $vsup
  circbyline vs0 sel0 0 0
  circbyline vs1 sel1 0 0
  circbyline ven en 0 0
  circbyline v0 in0 0 dc 0.55 ac 1
  circbyline v1 in1 0 dc 0.55 ac 1
  circbyline v2 in2 0 dc 0.55 ac 1
  circbyline v3 in3 0 dc 0.55
  circbyline vt twin 0 dc 0.55 ac 1
  circbyline cbuf out 0 50f
  circbyline xdut in0 in1 in2 in3 twin sel0 sel1 en out vdd 0 amux
  circbyline .end
  ac lin 1 1meg 1meg
  let c0 = -imag(i(v0)) / (2 * pi * 1meg) * 1e15
  let c1 = -imag(i(v1)) / (2 * pi * 1meg) * 1e15
  let c2 = -imag(i(v2)) / (2 * pi * 1meg) * 1e15
  let ct = -imag(i(vt)) / (2 * pi * 1meg) * 1e15
  echo amux_load corner=$corner c_in0_ff=$&c0 c_in1_ff=$&c1 c_in2_ff=$&c2 c_twin_ff=$&ct
  remcirc
  let i = i + 1
end
.endc
.end
