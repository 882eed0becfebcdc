* ALCAP loop testbench
* ==============================================================================
* loop.sp    amplifier loop gain and phase margin at OUT, filter connected
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

* clock held still, F held at VSHIFT's level (see the fixture)
.param clock_held=1

VDD   VDD   0 {vdd}
VSRC  VSRC  0 dc 0 ac 1
VCLK  CLKIN 0 {vdd}
VRST  RSTIN 0 0
VFAST FASTIN 0 {fast * vdd}
.param fast=0

* AC current injected into OUT for the feedback ratio
IINJ  0 xdut.out dc 0 ac 0

.control

* ------------------------------------------------------------------------------
* FAST low
* ------------------------------------------------------------------------------

op
let op_ok = (abs(v(xdut.xcore.x) - v(ref)) lt 0.02) and (v(xdut.out) gt 0.35) and (v(xdut.out) lt 0.85)
if op_ok = 0
  echo "Error: operating point did not converge"
  quit 1
end

* The loop cannot be opened inside the channel, so it is measured in two runs:
* the loaded OTA gain from X to OUT with the source driving, then the
* feedback ratio from OUT back to X with a current injected into OUT. The
* pair's gate draws no current, so their product is the loop's return ratio.
ac dec 50 1k 100meg
let ota_gain = -v(xdut.out) / v(xdut.xcore.x)
set gain_plot = $curplot

alter vsrc acmag=0
alter iinj acmag=1
ac dec 50 1k 100meg
let feedback = v(xdut.xcore.x) / v(xdut.out)
let return_ratio = {$gain_plot}.ota_gain * feedback
let return_mag = mag(return_ratio)
let return_phase = 180 + 180 / pi * cph(return_ratio)
meas ac crossover_hz when return_mag=1 fall=1
meas ac pm_deg find return_phase when return_mag=1 fall=1
meas ac loop_gain_1k find return_mag at=1k

* ------------------------------------------------------------------------------
* FAST high
* ------------------------------------------------------------------------------

* The FAST device across R joins the feedback, so the same pair of runs is
* repeated with FAST high.
alterparam fast=1
reset
op
let op_ok = (abs(v(xdut.xcore.x) - v(ref)) lt 0.02) and (v(xdut.out) gt 0.35) and (v(xdut.out) lt 0.85)
if op_ok = 0
  echo "Error: operating point with FAST high did not converge"
  quit 1
end

alter vsrc acmag=1
alter iinj acmag=0
ac dec 50 1k 100meg
let ota_gain = -v(xdut.out) / v(xdut.xcore.x)
set gain_plot = $curplot

alter vsrc acmag=0
alter iinj acmag=1
ac dec 50 1k 100meg
let feedback = v(xdut.xcore.x) / v(xdut.out)
let return_ratio = {$gain_plot}.ota_gain * feedback
let return_mag = mag(return_ratio)
let return_phase = 180 + 180 / pi * cph(return_ratio)
meas ac crossover_fast_hz when return_mag=1 fall=1
meas ac pm_fast_deg find return_phase when return_mag=1 fall=1
.endc
.end
