* ==============================================================================
* pins.inc  Control pins driven from the bench
* ==============================================================================
* Used with trim.inc, which sets the levels through the v_c* sources.

* Each pin is a 0/1 level v_c* scaled to the live supply.
v_cen   c_en     0  dc 1
v_ctest c_test   0  dc 0
v_ct3   c_t3     0  dc 1
v_ct2   c_t2     0  dc 0
v_ct1   c_t1     0  dc 0
v_ct0   c_t0     0  dc 0
v_cs1   c_sel1   0  dc 0
v_cs0   c_sel0   0  dc 0
b_en    en       0  v=v(vdd)*v(c_en)
b_test  test     0  v=v(vdd)*v(c_test)
b_t3    t3       0  v=v(vdd)*v(c_t3)
b_t2    t2       0  v=v(vdd)*v(c_t2)
b_t1    t1       0  v=v(vdd)*v(c_t1)
b_t0    t0       0  v=v(vdd)*v(c_t0)
b_sel1  sel1     0  v=v(vdd)*v(c_sel1)
b_sel0  sel0     0  v=v(vdd)*v(c_sel0)

