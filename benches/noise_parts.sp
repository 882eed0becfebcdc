* ALCAP noise contribution testbench
* ==============================================================================
* noise_parts.sp    five largest noise contributors of the schematic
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

* electrode share
let noise_electrode_uvrms = 1e6 * sqrt(onoise_total_rser^2 + onoise_total_rpar^2) / ac1.gain_1k
print noise_electrode_uvrms

* five largest devices of the channel
* The list holds every device of the amplifier, its bias and tune, and the
* long-standing pseudo-resistor devices. A name missing from the netlist
* stops the deck, so the list must follow any renaming in those cells.
set devices = ( xcore.xota.xmtn.nsg13_lv_nmos xcore.xota.xrtn.nr1 xcore.xota.xmtc.nsg13_lv_nmos xcore.xota.xmtm.nsg13_hv_pmos )
set devices = ( $devices xcore.xota.xmt.nsg13_hv_pmos xcore.xota.xmin.nsg13_hv_pmos xcore.xota.xmip.nsg13_hv_pmos )
set devices = ( $devices xcore.xota.xmsr.nsg13_lv_nmos xcore.xota.xmso.nsg13_lv_nmos xcore.xota.xrsr.nr1 xcore.xota.xrso.nr1 )
set devices = ( $devices xcore.xota.xmcr.nsg13_lv_nmos xcore.xota.xmco.nsg13_lv_nmos )
set devices = ( $devices xcore.xota.xmpr.nsg13_lv_pmos xcore.xota.xmpo.nsg13_lv_pmos xcore.xota.xmqr.nsg13_lv_pmos xcore.xota.xmqo.nsg13_lv_pmos )
set devices = ( $devices xcore.xpr.xr.nsg13_hv_pmos xcore.xpr.xrt.nsg13_hv_pmos xcore.xpr.xls.nsg13_lv_nmos xcore.xpr.xlsi.nsg13_lv_nmos )
set devices = ( $devices xcore.xpr.xsx.nsg13_hv_nmos xcore.xpr.xst.nsg13_hv_nmos xcore.xso.nsg13_lv_nmos )
set devices = ( $devices xbias.xmn0.nsg13_lv_nmos xbias.xmn1.nsg13_lv_nmos xbias.xmn2.nsg13_lv_nmos xbias.xmn3.nsg13_hv_nmos )
set devices = ( $devices xbias.xmn4.nsg13_lv_nmos xbias.xmn5.nsg13_lv_nmos xbias.xmn6.nsg13_lv_nmos xbias.xmlr.nsg13_lv_nmos )
set devices = ( $devices xbias.xmp0.nsg13_lv_pmos xbias.xmp1.nsg13_lv_pmos xbias.xmp2.nsg13_lv_pmos xbias.xmp2c.nsg13_lv_pmos )
set devices = ( $devices xbias.xmp3.nsg13_lv_pmos xbias.xmp4.nsg13_lv_pmos xbias.xmp5.nsg13_lv_pmos )
set devices = ( $devices xbias.xrn0.nr1 xbias.xrn1.nr1 xbias.xrn2.nr1 )
set devices = ( $devices xtune.xmpa.nsg13_lv_pmos xtune.xmpc.nsg13_lv_pmos xtune.xmnc.nsg13_hv_nmos xtune.xmnv.nsg13_hv_nmos )
set devices = ( $devices xtune.xm1a.nsg13_hv_pmos xtune.xm1b.nsg13_hv_pmos xtune.xm1c.nsg13_hv_pmos xtune.xm1d.nsg13_hv_pmos )
set devices = ( $devices xtune.xm2.nsg13_hv_pmos xtune.xm3.nsg13_hv_pmos )

* An OSDI device names its total contribution with a trailing space, so
* the name is quoted.
let share = vector(100) * 0
let count = 0
foreach device $devices
  let share[count] = 1e6 * "onoise_total_n.xdut.$device " / ac1.gain_1k
  let count = count + 1
end

let rank = 1
while rank le 5
  let best = 0
  let index = 0
  while index lt count
    if share[index] gt share[best]
      let best = index
    end
    let index = index + 1
  end
  let top = floor(share[best] * 100 + 0.5) / 100
  let position = best + 1
  set position = "$&position"
  echo "noise_top$&rank: $devices[$position] $&top uVrms"
  let noise_top{$&rank}_uvrms = share[best]
  print noise_top{$&rank}_uvrms
  let share[best] = -1
  let rank = rank + 1
end

.endc
.end
