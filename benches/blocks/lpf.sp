* switched-capacitor low-pass block testbench
* ==============================================================================
* lpf.sp    passband gain, corner and DC level of F
* ==============================================================================

.include cells/alcap_nonoverlap.spice
.include cells/alcap_lpf.spice

* ------------------------------------------------------------------------------
* Supply, clock and sources
* ------------------------------------------------------------------------------

VDD   VDD    0      {vdd}
VCLK  CLKS   0      pulse({vdd} 0 1u 10n 10n 2.49u 5u)
RCLK  CLKS   CLK    1k

* amplifier output, VOREF replica and VSHIFT diode
VSIG  SIG    0      sin(0.575 0.1 1k)
RSIG  SIG    OUT    50k
VREF  REFS   0      0.575
RREF  REFS   VOREF  200k
VSH   SHS    0      0.3
RSH   SHS    VSHIFT 100k

XNO   CLK PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 alcap_nonoverlap
XLP   OUT VOREF VSHIFT F PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 alcap_lpf

.option method=gear reltol=1e-4
.control
let tone_hz = vector(2)
let tone_hz[0] = 1e3
let tone_hz[1] = 7.5e3
let gain = vector(2)
let settle = 1e-3

* ------------------------------------------------------------------------------
* Tones
* ------------------------------------------------------------------------------

* amplitudes by quadrature over whole periods after the settling time
let index = 0
while index < 2
  let freq = tone_hz[index]
  let periods = floor(2e-3*freq)
  let stop = settle + periods/freq
  if index = 1
    alter @vsig[sin] = [ 0.575 0.1 7.5e3 ]
  end
  tran 100n $&stop
  let wt = 2*pi*freq*time
  let fs = v(f)*sin(wt)
  let fc = v(f)*cos(wt)
  let os = v(out)*sin(wt)
  let oc = v(out)*cos(wt)
  meas tran fs_int integ fs from=$&settle to=$&stop
  meas tran fc_int integ fc from=$&settle to=$&stop
  meas tran os_int integ os from=$&settle to=$&stop
  meas tran oc_int integ oc from=$&settle to=$&stop
  let gain[index] = sqrt(fs_int^2 + fc_int^2)/sqrt(os_int^2 + oc_int^2)
  if index = 0
    meas tran f_avg avg v(f) from=$&settle to=$&stop
    meas tran out_avg avg v(out) from=$&settle to=$&stop
    meas tran voref_avg avg v(voref) from=$&settle to=$&stop
    meas tran vshift_avg avg v(vshift) from=$&settle to=$&stop
    let f_dc = f_avg
    let f_dc_error_mv = (f_avg - (vshift_avg + out_avg - voref_avg))*1e3
    print f_dc f_dc_error_mv
  end
  let index = index + 1
end

let gain_1k = gain[0]
let gain_1k_db = 20*log10(gain[0])
let ratio = gain[1]/gain[0]
let gain_7k5_rel_db = 20*log10(ratio)
let corner_hz = sqrt((tone_hz[1]^2*ratio^2 - tone_hz[0]^2)/(1 - ratio^2))
print gain_1k gain_1k_db gain_7k5_rel_db corner_hz
.endc
.end
