* ALCAP psrr testbench
* ==============================================================================
* psrr.sp    input-referred supply rejection at 1 kHz
* ==============================================================================

.include cells/alcap_channel.spice
.include benches/fixture.sp

* clock held still, F held at VSHIFT's level (see the fixture)
.param clock_held=1

VDD   VDD   0 dc {vdd} ac 0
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
meas ac signal_gain find vm(xdut.out) at=1k

alter vsrc acmag=0
alter vdd acmag=1
ac dec 10 500 2k
meas ac supply_gain find vm(xdut.out) at=1k

let psrr_db = 20 * log10(ac1.signal_gain / supply_gain)
print psrr_db
.endc
.end
