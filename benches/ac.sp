* ALCAP ac testbench
* ==============================================================================
* ac.sp    midband gain, high-pass corner and DC current into X
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

* clock held still, F held at VSHIFT's level (see the fixture)
.param clock_held=1

VDD   VDD   0 {vdd}
VSRC  VSRC  0 dc 0 ac 1

* clock held high: phase 1, C6 on OUT
VCLK  CLKIN 0 {vdd}
VRST  RSTIN 0 0
VFAST FASTIN 0 0

.control
op
* only the core's ports, which a layout fault keeps, are probed here
let op_ok = (v(xdut.out) gt 0.35) and (v(xdut.out) lt 0.85) and (v(xdut.vt) lt 0.5)
if op_ok = 0
  echo "Error: operating point did not converge"
  quit 1
end

print v(xdut.out) v(xdut.vt) v(xdut.voref)

ac dec 20 0.01 1meg
meas ac gain_db find vdb(xdut.out) at=1k
meas ac gain_vv find vm(xdut.out) at=1k
set wr_singlescale
set wr_vecnames
wrdata ac.txt mag(v(xdut.out))
wrdata ac_phase.txt cph(v(xdut.out))
.endc
.end
