* ==============================================================================
* filter.inc  Whole filter with supplies, sources and loads
* ==============================================================================
* Included by every bench of the filter at a steady supply. The bench drives
* the inputs through the d_* hooks of dut.inc and the control pins itself or
* through pins.inc.

* ------------------------------------------------------------------------------
* Supply and corner probes
* ------------------------------------------------------------------------------
* The supply is set by v_csup, and vdd is the ammeter. v_cramp adds a ramp
* to the supply in a transient that moves to another supply, and is 0 V for
* every operating point.
v_csup  c_sup0   0  dc {vdd}
v_cramp c_sup c_sup0 dc 0 pwl(0 0 1 0)
vdd     vdd  c_sup  0
.csparam corner_vdd = {vdd}
.csparam trim_vdd = {vtrim}
.csparam trim_temp = {ttrim}

b_ptemp p_temp   0  v=temper

.include dut.inc
