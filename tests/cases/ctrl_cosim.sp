* alcap_ctrl through d_cosim
* ==============================================================================
* ctrl_cosim.sp    RST, FAST and TUNE of alcap_ctrl under ngspice
* ==============================================================================

* Needs alcap_ctrl.vvp from scripts/build_cosim.sh in the folder that
* ngspice runs in. The times below suit RST_CYCLES 3 and FAST_CYCLES 5.

.param vdd=1.2 edge=10n

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* 200 kHz digital clock, rising at 2.5 us and every 5 us after
aclock 0 d_clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[200k 200k]

* RESET_N rises between the edges at 12.5 and 17.5 us, LOAD takes code 011
* on the edge at 82.5 us, and SETTLE is sampled high from 142.5 to 157.5 us
VRESET RESET_N 0 pwl(0 0 13.7u 0 {13.7u + edge} {vdd})
VLOAD  LOAD    0 pwl(0 0 80.3u 0 {80.3u + edge} {vdd} 85.3u {vdd} {85.3u + edge} 0)
VSET   SETTLE  0 pwl(0 0 140.3u 0 {140.3u + edge} {vdd} 160.3u {vdd} {160.3u + edge} 0)
VCODE2 CODE2   0 0
VCODE1 CODE1   0 pwl(0 0 78u 0 {78u + edge} {vdd})
VCODE0 CODE0   0 pwl(0 0 78u 0 {78u + edge} {vdd})

* ngspice does not tell case apart, so the digital nodes carry d_
ainputs [RESET_N SETTLE LOAD CODE2 CODE1 CODE0]
+       [d_reset_n d_settle d_load d_code2 d_code1 d_code0] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* vectors are listed MSB first: CLK RESET_N SETTLE LOAD CODE[2:0], then
* TUNE[2:0] RST FAST
actrl [d_clk d_reset_n d_settle d_load d_code2 d_code1 d_code0]
+     [d_tune2 d_tune1 d_tune0 d_rst d_fast] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["alcap_ctrl.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aoutputs [d_clk d_tune2 d_tune1 d_tune0 d_rst d_fast]
+         [clk_out tune2_out tune1_out tune0_out rst_out fast_out] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=10n t_fall=10n

* 1 kohm into each pin, as in the channel's fixture
RRST   rst_out   RST   1k
RFAST  fast_out  FAST  1k
RTUNE2 tune2_out TUNE2 1k
RTUNE1 tune1_out TUNE1 1k
RTUNE0 tune0_out TUNE0 1k
CRST   RST   0 20f
CFAST  FAST  0 20f
CTUNE2 TUNE2 0 20f
CTUNE1 TUNE1 0 20f
CTUNE0 TUNE0 0 20f

.control
set num_threads=1
tran 20n 220u 0 50n

* The bridges start from an unknown level, so crossings are counted from 1 us.
meas tran clock_rise   when v(clk_out)=0.6 rise=3
meas tran rst_start    find v(RST) at=5u
meas tran fast_start   find v(FAST) at=5u
meas tran tune2_start  find v(TUNE2) at=5u
meas tran rst_fall1    when v(RST)=0.6 fall=1 td=1u
meas tran fast_fall1   when v(FAST)=0.6 fall=1 td=1u
meas tran rst_rise2    when v(RST)=0.6 rise=1 td=1u
meas tran rst_fall2    when v(RST)=0.6 fall=2 td=1u
meas tran fast_fall2   when v(FAST)=0.6 fall=2 td=1u
meas tran rst_rise3    when v(RST)=0.6 rise=2 td=1u
meas tran rst_fall3    when v(RST)=0.6 fall=3 td=1u
meas tran fast_fall3   when v(FAST)=0.6 fall=3 td=1u
meas tran tune2_load   find v(TUNE2) at=90u
meas tran tune1_load   find v(TUNE1) at=90u
meas tran tune0_load   find v(TUNE0) at=90u
.endc

.end
