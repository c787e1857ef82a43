* ==============================================================================
* dut.inc  Whole filter with its input sources and loads, without the supply
* ==============================================================================
* A bench drives the inputs by connecting its own sources from nodes s_ip,
* s_in, s_qp and s_qn (the vcm-referred trim sources) to nodes d_ip, d_in, d_qp
* and d_qn. The supply node vdd and the control pins are the bench's.

.include cells/gfsw.sp
.include cells/amux.sp
.include cells/cbiquad.sp
.include cells/cpole.sp
.include cells/cbpf.sp

* ------------------------------------------------------------------------------
* Inputs, 1 kOhm per pin from the mixer at vcm
* ------------------------------------------------------------------------------
e_ip    r_ip     0  vcm 0 1
e_in    r_in     0  vcm 0 1
e_qp    r_qp     0  vcm 0 1
e_qn    r_qn     0  vcm 0 1
v_ip    s_ip  r_ip  dc 0 ac 0
v_in    s_in  r_in  dc 0 ac 0
v_qp    s_qp  r_qp  dc 0 ac 0
v_qn    s_qn  r_qn  dc 0 ac 0
r_ip    d_ip  inip  1k
r_in    d_in  inin  1k
r_qp    d_qp  inqp  1k
r_qn    d_qn  inqn  1k

* ------------------------------------------------------------------------------
* Filter and loads
* ------------------------------------------------------------------------------
xdut    inip inin inqp inqn outip outin outqp outqn atest vcm
+       en test t0 t1 t2 t3 sel0 sel1 vdd 0 cbpf
c_oip   outip    0  0.5p
c_oin   outin    0  0.5p
c_oqp   outqp    0  0.5p
c_oqn   outqn    0  0.5p
c_pad   atest    0  20p
r_pad   atest    0  1meg
