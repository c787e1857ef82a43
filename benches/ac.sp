ac: image rejection, centre frequency and ripple after trim
* ==============================================================================
* ac.sp  Trimmed filter response, wanted and image sidebands
* ==============================================================================

* Leaf cells, for a configuration that does not list them. signoff/cpole.toml
* lists only cpole, which it takes from the extraction. A configuration that
* lists a cell drops the deck's copy of it.
.include cells/inv.sp
.include cells/tgate.sp
.include cells/ota.sp
.include cells/bias.sp
.include cells/tbuf.sp

.include benches/filter.inc
.include benches/pins.inc

v_bip   d_ip  s_ip  0
v_bin   d_in  s_in  0
v_bqp   d_qp  s_qp  0
v_bqn   d_qn  s_qn  0

.include benches/trim.inc

.include benches/response.inc

.end
