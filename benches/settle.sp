* ALCAP settle testbench
* ==============================================================================
* settle.sp    power-up, electrode step and tune load from alcap_ctrl
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

* tune pins from the controller
.param tune_inputs=1

* ------------------------------------------------------------------------------
* Plan
* ------------------------------------------------------------------------------

* The stimuli are placed for the controller's default sequence, 5 ms of RST
* and 20 ms of FAST, while every release is read from its waveform. latency
* covers the two synchroniser edges, the clock's phase and the controller's
* output delay, and the run stops if a release comes outside it.
.param ramp=1m edge=10n period=5u latency=20u
.param output_delay={1.5 * period}
.param rst_time=5m fast_time=20m gap=0.5m request=0.1m
.param seq_time={rst_time + fast_time}
.param step_mv=50

.param t_power  = {ramp + 1.5 * period}
.param t_step   = {ramp + latency + rst_time + fast_time + gap}
.param t_settle = {t_step + request}
.param t_load   = {t_settle + latency + rst_time + fast_time + gap}
.param t_end    = {t_load + latency + rst_time + fast_time + gap}

.csparam t_start1 = {ramp}
.csparam t_start2 = {t_settle}
.csparam t_start3 = {t_load}
.csparam rst_time = {rst_time}
.csparam seq_time = {seq_time}
.csparam latency  = {latency}
.csparam gap      = {gap}
.csparam ramp     = {ramp}
.csparam t_end    = {t_end}

* ------------------------------------------------------------------------------
* Supply, bias and electrode
* ------------------------------------------------------------------------------

* VDD and IBIAS ramp up together from zero, so the operating point is trivial
VDD   VDD   0 pwl(0 0 {ramp} {vdd})
IRAMP IBIAS VDD pwl(0 1u {ramp} 0)

* clock held in phase 1, so C6 loads OUT
VCLK  CLKIN 0 pwl(0 0 {ramp} {vdd})

VSRC  VSRC  0 pwl(0 0 {t_step} 0 {t_step + edge} {step_mv * 1m})

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

* The controller counts its own 200 kHz clock, because the channel's CLK is
* held. Its rising edges fall at 2.5 us and every 5 us after, and the
* requests below change midway between them.
aclock 0 d_clk ctrl_clock
.model ctrl_clock d_osc cntl_array=[-1 1] freq_array=[200k 200k]

* power-up request at the end of the ramp, SETTLE after the electrode step,
* and LOAD of code 101, each sampled on one edge
VRESET  RESET_N 0 pwl(0 0 {ramp} 0 {ramp + edge} {vdd})
VSETTLE SETTLE  0 pwl(0 0 {t_settle} 0 {t_settle + edge} {vdd}
+                     {t_settle + period} {vdd} {t_settle + period + edge} 0)
VLOAD   LOAD    0 pwl(0 0 {t_load} 0 {t_load + edge} {vdd}
+                     {t_load + period} {vdd} {t_load + period + edge} 0)
VCODE2  CODE2   0 {vdd}
VCODE1  CODE1   0 0
VCODE0  CODE0   0 {vdd}

* ngspice does not tell case apart, so the digital nodes carry d_
ainputs  [RESET_N SETTLE LOAD CODE2 CODE1 CODE0]
+        [d_reset_n d_settle d_load d_code2 d_code1 d_code0] to_digital
actrl    [d_clk d_reset_n d_settle d_load d_code2 d_code1 d_code0]
+        [d_tune2 d_tune1 d_tune0 d_rst d_fast] ctrl
aoutputs [d_tune2 d_tune1 d_tune0 d_rst d_fast]
+        [TUNE2BIT TUNE1BIT TUNE0BIT RSTBIT FASTBIT] to_analog

* d_cosim cannot take Icarus back in time. When an output falls inside an
* analog step, it cuts the step back to the output, and if the solver then
* refuses the shortened step too, ngspice's time falls behind Icarus's and
* the run stops with "time reversal in Icarus Shim VPI". The outputs
* therefore reach the bridges 7.5 us after the clock edge, later than the end
* of any step, so no step is cut back. Each arrival is a breakpoint of VMARK,
* because a 10 ns edge that follows a 5 us step without one ends in
* "timestep too small".
VMARK MARK 0 pwl(0 0 {output_delay} 0
+                {t_power + rst_time + output_delay} 0 {t_power + seq_time + output_delay} 0
+                {t_settle + period/2 + output_delay} 0 {t_settle + period/2 + rst_time + output_delay} 0
+                {t_settle + period/2 + seq_time + output_delay} 0
+                {t_load + period/2 + output_delay} 0 {t_load + period/2 + rst_time + output_delay} 0
+                {t_load + period/2 + seq_time + output_delay} 0)
.model ctrl       d_cosim delay={output_delay} simulation="ivlng" sim_args=["alcap_ctrl.vvp"]
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_analog  dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

* The controller runs from the channel's VDD, so each bridge gives a unit
* level that the output stage below scales by VDD. Its pins then come up
* with the supply, as REF and SEL do, in place of standing at 1.2 V while
* the channel is still unpowered.
BTN2  TUNE2IN 0 v = v(VDD) * v(TUNE2BIT)
BTN1  TUNE1IN 0 v = v(VDD) * v(TUNE1BIT)
BTN0  TUNE0IN 0 v = v(VDD) * v(TUNE0BIT)
BRST  RSTIN   0 v = v(VDD) * v(RSTBIT)
BFAST FASTIN  0 v = v(VDD) * v(FASTBIT)

* ------------------------------------------------------------------------------
* Solver
* ------------------------------------------------------------------------------

* With every node starting at zero, the loose abstol of the transient cannot
* pick the false state of the free loop, and it keeps the run short. The
* clock is held, so gear is used.
* ngspice orders its pivots once, at the first time point, while every device
* is off, and orders again only at an exact zero pivot. With reltol 1e-3 a
* 5 us step across the edge where the bias comes up (0.62 ms at ss_cold) led
* one Newton iteration to a NaN that every shorter retry started from, so
* reltol is 1e-4 and the steps across that edge stay short.
.option method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1

* d_cosim opens the controller only when the analysis starts
shell bash $ROOT/scripts/build_cosim.sh .

* The fixture's REF and SEL come up with the supply, as on the chip.
* With REF held at 0.25 V from the start, the ramp stopped with a NaN in
* one mismatch sample.
let high = @vsel[dc]
let half = high / 2
let ref_level = @vref[dc]
alter @vref[pwl] = [ 0 0 $&ramp $&ref_level ]
alter @vsel[pwl] = [ 0 0 $&ramp $&high ]

* A 5 us step limit, because with 20 us a few mismatch samples stopped with
* a NaN below 0.4 V of the supply ramp; the whole run still takes seconds.
save v(xdut.out) v(xdut.xcore.x) v(ref) v(xdut.xcore.t) v(xdut.vt)
save v(rst) v(fast) v(tune2) v(tune1) v(tune0)
tran 1u $&t_end 0 5u

* ------------------------------------------------------------------------------
* Controller's sequence
* ------------------------------------------------------------------------------

* A missing or broken alcap_ctrl.vvp leaves the outputs still and ngspice
* quiet, so RST must be high in the ramp, the code must read 100 before the
* load and 101 after it, and every release must come within latency of its
* plan. Each reading starts at zero, because a failed meas keeps the old
* value.
let code = 4 * (v(tune2) gt half) + 2 * (v(tune1) gt half) + (v(tune0) gt half)
let t_before = t_start3 - 1u
let t_after = t_start3 + latency
let rst_ramp = 0
let code_before = 0
let code_after = 0
meas tran rst_ramp find v(rst) at=$&ramp
meas tran code_before find code at=$&t_before
meas tran code_after find code at=$&t_after
let sequence_ok = (rst_ramp gt 0.9 * high) and (code_before eq 4) and (code_after eq 5)

foreach request 1 2 3
  let rst_release$request = 0
  let fast_release$request = 0
  meas tran rst_release$request when v(rst)=$&half fall=$request
  meas tran fast_release$request when v(fast)=$&half fall=$request
  let rst_plan = t_start$request + rst_time
  let fast_plan = t_start$request + seq_time
  let sequence_ok = sequence_ok and (rst_release$request gt rst_plan)
  let sequence_ok = sequence_ok and (rst_release$request lt rst_plan + latency)
  let sequence_ok = sequence_ok and (fast_release$request gt fast_plan)
  let sequence_ok = sequence_ok and (fast_release$request lt fast_plan + latency)
end

if sequence_ok = 0
  echo "Error: alcap_ctrl did not run its planned sequence (RST in the ramp, tune code or release times)"
  quit 1
end

let rst_release1_ms = 1e3 * rst_release1
let rst_release2_ms = 1e3 * rst_release2
let rst_release3_ms = 1e3 * rst_release3
let fast_release1_ms = 1e3 * fast_release1
let fast_release2_ms = 1e3 * fast_release2
let fast_release3_ms = 1e3 * fast_release3
print rst_release1_ms rst_release2_ms rst_release3_ms
print fast_release1_ms fast_release2_ms fast_release3_ms

* ------------------------------------------------------------------------------
* Each request
* ------------------------------------------------------------------------------

* OUT is read 1 us before each release of FAST and 20 us after it, once the
* amplifier has absorbed the release charge, and again at the end of the gap.
* The settling time runs from the release of RST to the last time OUT is
* 1 mV away from its level at the end of FAST.
let x_error = v(xdut.xcore.x) - v(ref)
let t_error = v(xdut.xcore.t) - v(xdut.vt)
foreach request 1 2 3
  let t_start = rst_release$request
  let t_held = fast_release$request - 1u
  let t_free = fast_release$request + 20u
  let t_late = fast_release$request + gap - 1u
  meas tran out_fast$request find v(xdut.out) at=$&t_held
  meas tran out_free$request find v(xdut.out) at=$&t_free
  meas tran out_late$request find v(xdut.out) at=$&t_late
  meas tran x_error$request find x_error at=$&t_held
  meas tran t_error$request find t_error at=$&t_held
  let out_error = abs(v(xdut.out) - out_fast$request)
  meas tran t_settled$request when out_error=1m cross=last from=$&t_start to=$&t_held
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

compose levels values out_fast1 out_fast2 out_fast3
compose steps values out_free1-out_fast1 out_free2-out_fast2 out_free3-out_fast3
compose drifts values out_late1-out_free1 out_late2-out_free2 out_late3-out_free3
compose margins values vecmin(levels)-0.50 0.65-vecmax(levels)
compose settled values t_settled1-rst_release1 t_settled2-rst_release2 t_settled3-rst_release3
compose x_errors values x_error1 x_error2 x_error3
compose t_errors values t_error1 t_error2 t_error3

let release_step_mv = 1e3 * vecmax(abs(steps))
let release_drift_mv = 1e3 * vecmax(abs(drifts))
let window_margin_mv = 1e3 * vecmin(margins)
let settle_us = 1e6 * vecmax(settled)
let x_offset_uv = 1e6 * vecmax(abs(x_errors))
let t_offset_mv = 1e3 * vecmax(abs(t_errors))
print release_step_mv release_drift_mv window_margin_mv settle_us x_offset_uv t_offset_mv
wrdata settle.txt v(xdut.out) v(xdut.xcore.t) v(xdut.vt) v(xdut.xcore.x) v(ref)
.endc
.end
