* ALCAP lpf testbench
* ==============================================================================
* lpf.sp    low-pass corner from tones through the clocked filter
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

VDD   VDD   0 {vdd}

* clock starts high, in phase 1, so the transient begins from the static op
VCLK  CLKIN 0 pulse({vdd} 0 2.5u 10n 10n 2.49u 5u)

* 0.1 mV tones at 1 kHz and 6 to 9 kHz, all on the 500 Hz grid of the window
V1K   VSRC  N1  sin(0 0.1m 1k)
V6K0  N1    N2  sin(0 0.1m 6k)
V6K5  N2    N3  sin(0 0.1m 6.5k)
V7K0  N3    N4  sin(0 0.1m 7k)
V7K5  N4    N5  sin(0 0.1m 7.5k)
V8K0  N5    N6  sin(0 0.1m 8k)
V8K5  N6    N7  sin(0 0.1m 8.5k)
V9K0  N7    0   sin(0 0.1m 9k)

* The transient starts in reset, because the operating point of the free
* loop is hard to find, and releases RST after 20 us. Longer steps than
* 0.05 us, or trapezoidal integration, can end in a NaN at a clock edge (see
* the design notes).
VRST  RSTIN 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
VFAST FASTIN 0 pwl(0 {vdd} 250u {vdd} 250.01u 0)
.option method=gear reltol=1e-3

* F floats between C7 and the open S2 until the clock runs, so ngspice's
* operating point would be left to leakage; it starts near VSHIFT's level
.ic v(xdut.f)=0.3

.control
save v(vsrc) v(col) v(xdut.out) v(xdut.xcore.x) v(ref)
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
wrdata lpf.txt v(vsrc) v(col)
.endc
.end
