* ALCAP channel testbench
* ==============================================================================
* channel.sp    gain to the column and supply current, clock running
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

VDD   VDD   0 {vdd}
VCLK  CLKIN 0 pulse({vdd} 0 2.5u 10n 10n 2.49u 5u)
VSRC  VSRC  0 sin(0 0.5m 1k)

* The transient starts in reset, because the operating point of the free
* loop is hard to find, and releases RST after 20 us. Longer steps than
* 0.05 us, or trapezoidal integration, can end in a NaN at a clock edge (see
* the design notes).
VRST  RSTIN 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
VFAST FASTIN 0 pwl(0 {vdd} 450u {vdd} 450.01u 0)
.option method=gear reltol=1e-3

* F floats between C7 and the open S2 until the clock runs, so ngspice's
* operating point would be left to leakage; it starts near VSHIFT's level
.ic v(xdut.f)=0.3

.control
save v(vsrc) v(col) v(clkin) i(vdd) i(vclk) v(xdut.out) v(xdut.f) v(xdut.xcore.x) v(ref)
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

* DC levels over the window, for the level table at ss_cold
meas tran out_level avg v(xdut.out) from=0.5m to=2.5m
meas tran f_level avg v(xdut.f) from=0.5m to=2.5m
meas tran col_level avg v(col) from=0.5m to=2.5m

set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vsrc) v(col) i(vdd) v(clkin) i(vclk)
.endc
.end
