* ALCAP noise testbench
* ==============================================================================
* noise.sp    input-referred noise from .noise at OUT
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

* clock held still, F held at VSHIFT's level (see the fixture)
.param clock_held=1

VDD   VDD   0 {vdd}
VSRC  VSRC  0 dc 0 ac 1
VCLK  CLKIN 0 {vdd}
VRST  RSTIN 0 0
VFAST FASTIN 0 0

.control
op
let op_ok = (abs(v(xdut.xcore.x) - v(ref)) lt 0.02) and (v(xdut.out) gt 0.35) and (v(xdut.out) lt 0.85)
if op_ok = 0
  echo "Error: operating point did not converge"
  quit 1
end

ac dec 10 500 2k
meas ac gain_1k find vm(xdut.out) at=1k

* in-band noise at OUT, referred to the input by the 1 kHz gain
noise v(xdut.out) vsrc dec 50 10 10k 1
setplot noise2
let noise_uvrms = 1e6 * onoise_total / ac1.gain_1k
print noise_uvrms

* electrode share
let noise_electrode_uvrms = 1e6 * sqrt(onoise_total_rser^2 + onoise_total_rpar^2) / ac1.gain_1k
print noise_electrode_uvrms

wrdata noise_density.txt noise1.onoise_spectrum noise1.inoise_spectrum

* OUT's density up to 10 MHz, 50 times the clock, for noise_post.py, which
* sums its aliases through the sampler into the band at COL. ngspice has no
* periodic noise analysis, so that figure is an estimate from .noise.
noise v(xdut.out) vsrc dec 50 10 10meg 1
setplot noise3
set wr_singlescale
set wr_vecnames
wrdata noise_wide.txt onoise_spectrum inoise_spectrum
.endc
.end
