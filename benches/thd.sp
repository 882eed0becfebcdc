* ALCAP thd testbench
* ==============================================================================
* thd.sp    distortion at the column for a 3 mVpp 2 kHz input
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

.param fast_end=250u tone_start={fast_end + 10u}

VDD   VDD   0 {vdd}
VCLK  CLKIN 0 pulse({vdd} 0 2.5u 10n 10n 2.49u 5u)

* The tone starts after FAST's release. FAST's device rectifies a tone that
* runs while it conducts, which would raise OUT by about 40 mV and hide the
* output stage's real headroom.
VSRC  VSRC  0 sin(0 1.5m 2k {tone_start})

* The transient starts in reset, because the operating point of the free
* loop is hard to find, and releases RST after 20 us. Longer steps than
* 0.05 us, or trapezoidal integration, can end in a NaN at a clock edge (see
* the design notes).
VRST  RSTIN 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
VFAST FASTIN 0 pwl(0 {vdd} {fast_end} {vdd} {fast_end + 10n} 0)
.option method=gear reltol=1e-3

* F floats between C7 and the open S2 until the clock runs, so ngspice's
* operating point would be left to leakage; it starts near VSHIFT's level
.ic v(xdut.f)=0.3

.control
save v(col) v(xdut.out) v(xdut.f) v(xdut.xcore.x) v(ref)
* The OTA's inner nets carry the names of the extracted core, where the
* OTA is flattened into alcap_core, so this deck needs the drawn core.
save v(xdut.xcore.xota_fout) v(xdut.xcore.xota_pout)
tran 0.05u 2.5m 0 0.05u
* The transient's first point is its operating point, in which the .ic
* above holds F; it must be the loop's in reset, not a false state.
let x_start = v(xdut.xcore.x)
let ref_start = v(ref)
let out_start = v(xdut.out)
let op_ok = (abs(x_start[0] - ref_start[0]) lt 0.02) and (out_start[0] gt 0.35) and (out_start[0] lt 0.85)
if op_ok = 0
  echo "Error: operating point did not converge"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(col) v(xdut.out) v(xdut.f) v(xdut.xcore.xota_fout) v(xdut.xcore.xota_pout)
.endc
.end
