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

.control
op
let op_ok = (abs(v(xdut.xcore.x) - v(ref)) lt 0.02) and (v(xdut.out) gt 0.35) and (v(xdut.out) lt 0.85)
if op_ok = 0
  echo "Error: operating point did not converge"
  quit 1
end

save v(vsrc) v(col) v(clkin) i(vdd) i(vclk) v(xdut.out) v(xdut.f)
tran 0.05u 2.5m 0 0.05u

* DC levels over the window, for the level table at ss_cold
meas tran out_level avg v(xdut.out) from=0.5m to=2.5m
meas tran f_level avg v(xdut.f) from=0.5m to=2.5m
meas tran col_level avg v(col) from=0.5m to=2.5m

set wr_singlescale
set wr_vecnames
wrdata channel.txt v(vsrc) v(col) i(vdd) v(clkin) i(vclk)
.endc
.end
