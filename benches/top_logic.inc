* ==============================================================================
* top_logic.inc  trim_fsm in d_cosim, tester pins and input waveforms
* ==============================================================================
* Included by both decks of the top bench after filter.inc. The d_cosim model
* opens trim_fsm.vvp in the run folder, where top.py copies it, because
* ngspice lower-cases the path string.

* ------------------------------------------------------------------------------
* Digital side, 0/1 V levels
* ------------------------------------------------------------------------------
* c_mode is 0 for calibration and 1 for normal mode. Both decks start at
* power-up with trim_fsm in reset, and every tester event follows t0, the
* bias start-up allowance. Decisions are 22 us apart, so the servo settles
* for 15 us after each trial code before its tone window opens.
.param t0=15u
v_mode  c_mode   0  dc 0
v_rst   rst_n    0  pwl(0 0 {t0+0.5u} 0 {t0+0.501u} 1)
v_wcal  w_cal    0  pwl(0 0 {t0+1u} 0 {t0+1.001u} 1 {t0+1.5u} 1 {t0+1.501u} 0)
b_cal   cal      0  v=(1-v(c_mode))*v(w_cal)
v_stb   strobe   0  pwl(0 0 {t0+28.3u} 0 {t0+28.301u} 1 {t0+28.8u} 1 {t0+28.801u} 0
+                        {t0+50.3u} 0 {t0+50.301u} 1 {t0+50.8u} 1 {t0+50.801u} 0
+                        {t0+72.3u} 0 {t0+72.301u} 1 {t0+72.8u} 1 {t0+72.801u} 0
+                        {t0+94.3u} 0 {t0+94.301u} 1 {t0+94.8u} 1 {t0+94.801u} 0)
v_flag  flag     0  dc 0
v_wload w_load   0  pwl(0 0 {t0+1u} 0 {t0+1.001u} 1 {t0+1.5u} 1 {t0+1.501u} 0)
b_load  load     0  v=v(c_mode)*v(w_load)
v_cin3  code3    0  dc 0
v_cin2  code2    0  dc 0
v_cin1  code1    0  dc 0
v_cin0  code0    0  dc 0

.model to_logic   adc_bridge in_low=0.5 in_high=0.5
.model from_logic dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_fsm.vvp"]

* The 10 MHz clock is made on the digital side. As an analog pulse its four
* corners a period were time-step breakpoints, and the filter was solved
* three times as often as its own signals need.
v_cclk  c_clk    0  dc 0
a_clk   c_clk    d_clk  clock
.model clock d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5
+                  init_phase=0 rise_delay=1n fall_delay=1n)

a_in    [rst_n cal flag strobe load code3 code2 code1 code0]
+       [d_rst d_cal d_flag d_stb d_load d_c3 d_c2 d_c1 d_c0] to_logic
a_fsm   [d_clk d_rst d_cal d_flag d_stb d_load d_c3 d_c2 d_c1 d_c0]
+       [d_test d_t3 d_t2 d_t1 d_t0 d_busy d_done d_error] trim_logic
a_out   [d_test d_t3 d_t2 d_t1 d_t0 d_busy d_done d_error]
+       [c_test c_t3 c_t2 c_t1 c_t0 busy done range_error] from_logic

* pins at the supply level
b_en    en       0  v=v(vdd)
b_sel1  sel1     0  v=0
b_sel0  sel0     0  v=0
b_test  test     0  v=v(vdd)*v(c_test)
b_t3    t3       0  v=v(vdd)*v(c_t3)
b_t2    t2       0  v=v(vdd)*v(c_t2)
b_t1    t1       0  v=v(vdd)*v(c_t1)
b_t0    t0       0  v=v(vdd)*v(c_t0)

* ------------------------------------------------------------------------------
* Input waveforms
* ------------------------------------------------------------------------------
v_step  w_step   0  pwl(0 0 {t0+8u} 0 {t0+8.01u} 0.025 {t0+14u} 0.025 {t0+14.01u} 0)
v_tcal  w_tcal   0  sin(0 0.05 0.684e6 {t0+14u} 0 0)
v_toni  w_toni   0  sin(0 0.05 1e6 0 0 0)
v_tonq  w_tonq   0  sin(0 0.05 1e6 0 0 -90)
v_sign  w_sign   0  pwl(0 1 {t0+21u} 1 {t0+21.01u} -1)
b_bip   d_ip  s_ip  v=(1-v(c_mode))*(v(w_step)+v(w_tcal)) + v(c_mode)*v(w_toni)
b_bin   d_in  s_in  v=-(1-v(c_mode))*v(w_step) - v(c_mode)*v(w_toni)
b_bqp   d_qp  s_qp  v=v(c_mode)*v(w_sign)*v(w_tonq)
b_bqn   d_qn  s_qn  v=-v(c_mode)*v(w_sign)*v(w_tonq)

