* ==============================================================================
* filter.inc  Whole filter with supplies, sources and loads
* ==============================================================================
* Included by every bench of the filter at a steady supply. The bench drives
* the inputs through the d_* hooks of dut.inc and the control pins itself or
* through pins.inc.

* ------------------------------------------------------------------------------
* Supply and corner probes
* ------------------------------------------------------------------------------
vdd     vdd      0  {vdd}
v_pvdd  p_vdd    0  {vdd}
v_pvtr  p_vtrim  0  {vtrim}
v_pttr  p_ttrim  0  {ttrim}
b_ptemp p_temp   0  v=temper

.include dut.inc
