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

* The sampler at 200 kHz folds OUT's noise above fs/2 into the band. ngspice
* has no periodic noise analysis, so this is an estimate: the power from
* 100 kHz to 10 MHz is spread evenly over 0 to 100 kHz.
noise v(xdut.out) vsrc dec 20 100k 10meg
setplot noise4
let folded = onoise_total^2 * (10e3 - 10) / 100e3
let noise_col_estimate_uvrms = 1e6 * sqrt(noise2.onoise_total^2 + folded) / ac1.gain_1k
print noise_col_estimate_uvrms
wrdata noise_density.txt noise1.onoise_spectrum noise1.inoise_spectrum
.endc
.end
