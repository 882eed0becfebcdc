* ALCAP settle testbench
* ==============================================================================
* settle.sp    power-up, electrode step and tune load through RST and FAST
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* RST lasts 2 ms (400 clock cycles), because T's nine units charge from VT,
* whose source is the tune chain's diodes at about 0.15 nA, with a time
* constant near 0.5 ms
.param ramp=1m edge=10n rst_time=2m fast_time=10m gap=0.5m request=0.1m
.param step_mv=50

.param t_rst1  = {ramp + rst_time}
.param t_fast1 = {t_rst1 + fast_time}
.param t_step  = {t_fast1 + gap}
.param t_req2  = {t_step + request}
.param t_rst2  = {t_req2 + rst_time}
.param t_fast2 = {t_rst2 + fast_time}
.param t_tune  = {t_fast2 + gap}
.param t_rst3  = {t_tune + rst_time}
.param t_fast3 = {t_rst3 + fast_time}
.param t_end   = {t_fast3 + gap}

.csparam t_rst1  = {t_rst1}
.csparam t_rst2  = {t_rst2}
.csparam t_rst3  = {t_rst3}
.csparam t_fast1 = {t_fast1}
.csparam t_fast2 = {t_fast2}
.csparam t_fast3 = {t_fast3}
.csparam t_tune  = {t_tune}
.csparam t_end   = {t_end}
.csparam gap     = {gap}
.csparam ramp    = {ramp}

* ------------------------------------------------------------------------------
* Supply, bias and pins
* ------------------------------------------------------------------------------

* VDD and IBIAS ramp up together from zero, so the operating point is trivial
VDD   VDD   0 pwl(0 0 {ramp} {vdd})
IRAMP IBIAS VDD pwl(0 1u {ramp} 0)

* clock held in phase 1, so C6 loads OUT
VCLK  CLKIN 0 pwl(0 0 {ramp} {vdd})

VSRC  VSRC  0 pwl(0 0 {t_step} 0 {t_step + edge} {step_mv * 1m})

VRST  RSTIN 0 pwl(0 0 {ramp} {vdd}
+                 {t_rst1} {vdd} {t_rst1 + edge} 0
+                 {t_req2} 0 {t_req2 + edge} {vdd} {t_rst2} {vdd} {t_rst2 + edge} 0
+                 {t_tune} 0 {t_tune + edge} {vdd} {t_rst3} {vdd} {t_rst3 + edge} 0)

VFAST FASTIN 0 pwl(0 0 {ramp} {vdd}
+                 {t_fast1} {vdd} {t_fast1 + edge} 0
+                 {t_req2} 0 {t_req2 + edge} {vdd} {t_fast2} {vdd} {t_fast2 + edge} 0
+                 {t_tune} 0 {t_tune + edge} {vdd} {t_fast3} {vdd} {t_fast3 + edge} 0)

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
* The fixture's REF, TUNE2 and SEL come up with the supply, as on the chip.
* With REF held at 0.25 V from the start, the ramp stopped with a NaN in
* one mismatch sample.
let high = @vtn2[dc]
let ref_level = @vref[dc]
alter @vref[pwl] = [ 0 0 $&ramp $&ref_level ]
alter @vtn2[pwl] = [ 0 0 $&ramp $&high ]
alter @vsel[pwl] = [ 0 0 $&ramp $&high ]

* tune load 100 to 101 at the third request, with a 1 us edge that
* survives the rounding of $& substitution
let t_load = t_tune + 1u
alter @vtn0[pwl] = [ 0 0 $&t_tune 0 $&t_load $&high ]

* A 5 us step limit, because with 20 us a few mismatch samples stopped with
* a NaN below 0.4 V of the supply ramp; the whole run still takes seconds.
save v(xdut.out) v(xdut.xcore.x) v(ref) v(xdut.xcore.t) v(xdut.vt)
tran 1u $&t_end 0 5u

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
  let t_start = t_rst$request
  let t_held = t_fast$request - 1u
  let t_free = t_fast$request + 20u
  let t_late = t_fast$request + gap - 1u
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
compose settled values t_settled1-t_rst1 t_settled2-t_rst2 t_settled3-t_rst3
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
