* ==============================================================================
* cbpf.sp  Complex channel filter, analog top
* ==============================================================================

.subckt cbpf inip inin inqp inqn outip outin outqp outqn atest vcm
+ en test t0 t1 t2 t3 sel0 sel1 vdd vss

* ------------------------------------------------------------------------------
* Bias and signal path
* ------------------------------------------------------------------------------
xbias   en t0 t1 t2 t3 pb nb vcn vcm vdd vss bias
xbiquad inip inin inqp inqn bip bin bqp bqn test pb nb vcn vcm vdd vss cbiquad
xpole   bip bin bqp bqn outip outin outqp outqn test pb nb vcn vcm vdd vss cpole

* ------------------------------------------------------------------------------
* Test path
* ------------------------------------------------------------------------------
* The buffer and mux run only when en and test are both high.
xandp1  tstn en   vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
xandp2  tstn test vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
xandn1  tstn en   mand vss  sg13_lv_nmos w=0.6u l=0.13u
xandn2  mand test vss  vss  sg13_lv_nmos w=0.6u l=0.13u
xandinv tstn tsten vdd vss inv
xmux    outip outqp bip vcm bqp sel0 sel1 tsten amuxo vdd vss amux
xbuf    amuxo atest tsten nb vdd vss tbuf

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwbias1 pb   vss  cparasitic c=200f                             ; bias lines span the filter
xwbias2 nb   vss  cparasitic c=200f
xwbias3 vcn  vss  cparasitic c=200f
xwbias4 vcm  vss  cparasitic c=200f

.ends cbpf
