noise: input-referred noise over the passband after trim
* ==============================================================================
* noise.sp  Output noise over the wanted-sideband gain
* ==============================================================================
* The I output noise density is divided by the wanted-sideband gain at each
* frequency and integrated from 0.4 to 1.6 MHz (trapezoids on 121 points).
* The 1 kOhm source resistors are left in. Keep the default sparse solver,
* because KLU breaks .noise.

.include benches/filter.inc
.include benches/pins.inc

v_bip   d_ip  s_ip  0
v_bin   d_in  s_in  0
v_bqp   d_qp  s_qp  0
v_bqn   d_qn  s_qn  0

.include benches/trim.inc

.control
alter v_ip ac = 0.5
alter v_in ac = -0.5
alter @v_qp[acphase] = -90
alter @v_qn[acphase] = 90
alter v_qp ac = 0.5
alter v_qn ac = 0.5
ac lin 121 0.4e6 1.6e6
let gain = mag(v(outip) - v(outin))
set gain_plot = $curplot

noise v(outip,outin) v_ip lin 120 0.4e6 1.6e6

setplot previous
let density = onoise_spectrum / {$gain_plot}.gain
let power = density * density
let count = length(power)
let step_hz = 1.2e6 / (count - 1)
let area = (mean(power) * count - (power[0] + power[count - 1]) / 2) * step_hz
let vn_in_uvrms = sqrt(area) * 1e6
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc
.end
