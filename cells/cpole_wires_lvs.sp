* ==============================================================================
* cpole_wires_lvs.sp  Wiring of the pole section, empty for LVS
* ==============================================================================
* Written by tools/wireloads.py from the extraction of layout/cpole.py as
* committed with this file (signoff extract signoff/cpole.toml cpole).
* LVS compares the drawn section itself, so its wiring is not in the netlist.

.subckt cpole_wires iip iin qip qin iop ion qop qon test pb nb vcn vcm vdd vss 
+       g3in g3ip g3qn g3qp xgf3iq_cm xgf3iq_dn xgf3iq_dp xgf3iq_sn xgf3iq_sp 
+       xgf3iq_tn xgf3iq_tp xgf3iq_xn xgf3iq_xp xgf3qi_cm xgf3qi_dn xgf3qi_dp 
+       xgf3qi_sn xgf3qi_sp xgf3qi_tn xgf3qi_tp xgf3qi_xn xgf3qi_xp xgm5i_cm 
+       xgm5i_dn xgm5i_dp xgm5i_sn xgm5i_sp xgm5i_tn xgm5i_tp xgm5i_xn 
+       xgm5i_xp xgm5q_cm xgm5q_dn xgm5q_dp xgm5q_sn xgm5q_sp xgm5q_tn 
+       xgm5q_tp xgm5q_xn xgm5q_xp xgm6i_cm xgm6i_dn xgm6i_dp xgm6i_sn 
+       xgm6i_sp xgm6i_tn xgm6i_tp xgm6i_xn xgm6i_xp xgm6q_cm xgm6q_dn 
+       xgm6q_dp xgm6q_sn xgm6q_sp xgm6q_tn xgm6q_tp xgm6q_xn xgm6q_xp 
+       xsw3i_dn xsw3i_dp xsw3i_normal xsw3i_xdumn_onb xsw3i_xdump_onb 
+       xsw3i_xsern_onb xsw3i_xserp_onb xsw3i_xshn_onb xsw3i_xshp_onb xsw3q_dn 
+       xsw3q_dp xsw3q_normal xsw3q_xdumn_onb xsw3q_xdump_onb xsw3q_xsern_onb 
+       xsw3q_xserp_onb xsw3q_xshn_onb xsw3q_xshp_onb
.ends cpole_wires
