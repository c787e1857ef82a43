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
* for 13 us after each trial code before its tone window opens. The clock is
* 2.5 MHz, so each strobe is 5 clocks long and flag is set 3.5 clocks before
* it, as the tester timing of trim_fsm asks.
.param t0=17u
v_mode  c_mode   0  dc 0
v_rst   rst_n    0  pwl(0 0 {t0+0.5u} 0 {t0+0.501u} 1)
v_wcal  w_cal    0  pwl(0 0 {t0+1u} 0 {t0+1.001u} 1 {t0+3u} 1 {t0+3.001u} 0)
b_cal   cal      0  v=(1-v(c_mode))*v(w_cal)
v_stb   strobe   0  pwl(0 0 {t0+29.3u} 0 {t0+29.301u} 1 {t0+31.3u} 1 {t0+31.301u} 0
+                        {t0+51.3u} 0 {t0+51.301u} 1 {t0+53.3u} 1 {t0+53.301u} 0
+                        {t0+73.3u} 0 {t0+73.301u} 1 {t0+75.3u} 1 {t0+75.301u} 0
+                        {t0+95.3u} 0 {t0+95.301u} 1 {t0+97.3u} 1 {t0+97.301u} 0)
v_flag  flag     0  dc 0
v_wload w_load   0  pwl(0 0 {t0+1u} 0 {t0+1.001u} 1 {t0+3u} 1 {t0+3.001u} 0)
b_load  load     0  v=v(c_mode)*v(w_load)
v_cin3  code3    0  dc 0
v_cin2  code2    0  dc 0
v_cin1  code1    0  dc 0
v_cin0  code0    0  dc 0

.model to_logic   adc_bridge in_low=0.5 in_high=0.5
.model from_logic dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_fsm.vvp"]

* The clock's corners are time-step breakpoints of the filter, which at 10
* MHz made the filter be solved three times as often as its own signals
* need. A clock made on the digital side (d_osc) avoids them, but Icarus
* cannot step back when ngspice rejects a time step after a clock event, and
* its shim then reports a time reversal.
v_clk   clk      0  pulse(0 1 0 1n 1n 199n 400n)

a_in    [clk rst_n cal flag strobe load code3 code2 code1 code0]
+       [d_clk d_rst d_cal d_flag d_stb d_load d_c3 d_c2 d_c1 d_c0] to_logic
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
* The tester reads the passband gain from a differential step chopped +, -, +
* (25 mV) and the tone with a single-ended 10 mV peak. Half the chopped
* difference cancels the output common mode, its offset and a linear drift,
* which a single-ended pad otherwise reads as gain: under a 50 mV step the
* output common mode moves by 3 mV, and it still drifts by 3 mV at ss while
* the loops settle after the switch to test mode. A 50 mV tone is compressed
* by 7 % at the biquad's inner nodes by the lightly degenerated OTAs.
v_step  w_step   0  pwl(0 0 {t0+5u} 0 {t0+5.01u} 0.0125 {t0+9u} 0.0125 {t0+9.01u} -0.0125
+                        {t0+13u} -0.0125 {t0+13.01u} 0.0125 {t0+17u} 0.0125 {t0+17.01u} 0)
v_tcal  w_tcal   0  sin(0 0.01 0.684e6 {t0+17.5u} 0 0)
v_toni  w_toni   0  sin(0 0.05 1e6 0 0 0)
v_tonq  w_tonq   0  sin(0 0.05 1e6 0 0 -90)
v_sign  w_sign   0  pwl(0 1 {t0+21u} 1 {t0+21.01u} -1)
b_bip   d_ip  s_ip  v=(1-v(c_mode))*(v(w_step)+v(w_tcal)) + v(c_mode)*v(w_toni)
b_bin   d_in  s_in  v=-(1-v(c_mode))*v(w_step) - v(c_mode)*v(w_toni)
b_bqp   d_qp  s_qp  v=v(c_mode)*v(w_sign)*v(w_tonq)
b_bqn   d_qn  s_qn  v=-v(c_mode)*v(w_sign)*v(w_tonq)

