trim_fsm search against a behavioural tester, Icarus in d_cosim
* ============================================================================
* trim_fsm_cosim.sp   trim_fsm co-simulation with a behavioural tester
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------

.param vdd      = 1.2
.param tclk     = 25n
.param target   = 5

* ----------------------------------------------------------------------------
* Clock, reset and commands
* ----------------------------------------------------------------------------

vclk      clk       0  pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vrst      rst_n     0  pwl(0 0 207n 0 208n {vdd})
vcal      cal_start 0  pwl(0 0 1013n 0 1014n {vdd} 1113n {vdd} 1114n 0)
vload     load      0  0
vcode3    code_in3  0  0
vcode2    code_in2  0  0
vcode1    code_in1  0  0
vcode0    code_in0  0  0

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------

* strobe every microsecond for six clocks, off the clock grid
vstrobe   strobe    0  pulse(0 {vdd} 2009n 1n 1n 150n 1u)

* The comparison is latched 400 ns ahead of each strobe, so flag is steady
* from well before the strobe rises until after it falls even though trim
* moves while the strobe is still high.
vmeasure  measure   0  pulse(0 {vdd} 1609n 1n 1n 100n 1u)

* code seen by the tester, in LSB
bcode     code      0  v = 8*v(trim3)/{vdd} + 4*v(trim2)/{vdd}
+                          + 2*v(trim1)/{vdd} + v(trim0)/{vdd}
bcompare  faster    0  v = {vdd} * (v(code) > {target} + 0.5)

atester_in  [faster measure]  [faster_d measure_d]  level_in
atester_ff  faster_d measure_d null null flag_d flag_n  tester_latch
atester_out [flag_d]  [flag]  level_out
.model tester_latch d_dff

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

* One threshold for both levels keeps an X off the bridge. An X on clk would
* give two posedge events per edge (0 to x and x to 1).
.model level_in  adc_bridge in_low=0.6 in_high=0.6
.model level_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

aport_in  [clk rst_n cal_start flag strobe load code_in3 code_in2 code_in1 code_in0]
+         [d_clk d_rst_n d_cal_start d_flag d_strobe d_load d_code3 d_code2 d_code1 d_code0]
+         level_in

afsm      [d_clk d_rst_n d_cal_start d_flag d_strobe d_load d_code3 d_code2 d_code1 d_code0]
+         [d_test d_trim3 d_trim2 d_trim1 d_trim0 d_busy d_done d_range_error]
+         trim_logic
* ngspice lower-cases this string and expands no environment variable in it,
* so the file is named bare and found through the cd in the control block.
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_fsm.vvp"]

aport_out [d_test d_trim3 d_trim2 d_trim1 d_trim0 d_busy d_done d_range_error]
+         [test trim3 trim2 trim1 trim0 busy done range_error]
+         level_out

* ----------------------------------------------------------------------------
* Run and report
* ----------------------------------------------------------------------------

.control
set num_threads=1
option noinit

* d_cosim opens trim_fsm.vvp when the transient starts, relative to the
* working folder. ROOT must name the project root (make -f rtl/rules.mk rtl
* builds the file), or the file must be copied into the run folder. Files
* written after this cd land in build/rtl.
cd $ROOT/build/rtl
tran 0.5n 5.8u 0 1n

meas tran normal3    find v(trim3)       at=800n
meas tran normal2    find v(trim2)       at=800n
meas tran normal1    find v(trim1)       at=800n
meas tran normal0    find v(trim0)       at=800n
meas tran test_mid   find v(test)        at=3.5u
meas tran final3     find v(trim3)       at=5.6u
meas tran final2     find v(trim2)       at=5.6u
meas tran final1     find v(trim1)       at=5.6u
meas tran final0     find v(trim0)       at=5.6u
meas tran done_end   find v(done)        at=5.6u
meas tran error_end  find v(range_error) at=5.6u
meas tran busy_end   find v(busy)        at=5.6u

let half        = 0.6
let normal_code = 8*(normal3 gt half) + 4*(normal2 gt half) + 2*(normal1 gt half) + (normal0 gt half)
let search_test = test_mid gt half
let code        = 8*(final3 gt half) + 4*(final2 gt half) + 2*(final1 gt half) + (final0 gt half)
let done_bit    = done_end gt half
let error_bit   = error_end gt half
let busy_bit    = busy_end gt half

echo "normal_code = $&normal_code"
echo "search_test = $&search_test"
echo "code = $&code"
echo "done = $&done_bit"
echo "range_error = $&error_bit"
echo "busy = $&busy_bit"
.endc

.end
