* amplifier core block testbench
* ==============================================================================
* core.sp    core, bias and tune at one corner, AC and levels
* ==============================================================================

.include cells/alcap_ota.spice
.include cells/alcap_pseudores.spice
.include cells/alcap_core.spice
.include cells/alcap_bias.spice
.include cells/alcap_tune.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

VDD   VDD  0 {vdd}
VSRC  VSRC 0 dc 0 ac 1
RES   VSRC EL1 64k
REL   EL1  ELEC 1.65meg
CEL   EL1  ELEC 1.4n
VREF  REFS 0 0.25
RREF  REFS REF 1k noisy=0
IBIAS VDD  IBIAS 1u
VRST  RST  0 0
VT2   TUNE2 0 {vdd}
VT1   TUNE1 0 0
VT0   TUNE0 0 0
CLOAD OUT  0 100f

XB    IBIAS REF VBNC VBP VBPC VBLS VOREF VSHIFT VDD 0 alcap_bias
XT    REF TUNE2 TUNE1 TUNE0 VBP VT VDD 0 alcap_tune
XC    ELEC REF RST OUT VT IBIAS VBNC VBP VBPC VBLS VOREF VDD 0 alcap_core

.option gmin=1e-18 abstol=1e-18
.nodeset v(xc.x)=0.25 v(xc.y)=0.25 v(out)=0.55 v(xc.t)=0.15 v(vt)=0.15
.control
op
print v(out) v(voref) v(vshift) v(vt) v(xc.t) v(xc.x) v(xc.y) v(ibias) v(vbnc) v(vbp) v(vbpc) v(vbls)
print v(xc.xota.tail) v(xc.xota.fref) v(xc.xota.fout) v(xc.xota.dref) v(xc.xota.pref) v(xt.a) v(xt.b)
print -i(vdd) i(vref) v(xc.xota.sout) v(xc.xota.sref) v(xb.sn0) v(xb.sn1) v(xc.xota.pout) v(xc.xota.pref)
print @n.xc.xpr.xr.nsg13_hv_pmos[ids] @n.xc.xpr.xsx.nsg13_hv_nmos[ids] @n.xc.xpr.xr.nsg13_hv_pmos[vgs] @n.xc.xpr.xr.nsg13_hv_pmos[vds] @n.xc.xpr.xls.nsg13_lv_nmos[ids] @n.xc.xpr.xlsi.nsg13_lv_nmos[ids]
print @n.xt.xmpa.nsg13_lv_pmos[ids] @n.xt.xmnc.nsg13_hv_nmos[ids] @n.xt.xmnv.nsg13_hv_nmos[ids] @n.xt.xm2.nsg13_hv_pmos[ids] @n.xt.xm3.nsg13_hv_pmos[ids] @n.xt.xm1a.nsg13_hv_pmos[ids] @n.xt.xm1d.nsg13_hv_pmos[ids]
print @n.xt.xm1a.nsg13_hv_pmos[vgs] @n.xt.xm2.nsg13_hv_pmos[vgs] @n.xt.xm3.nsg13_hv_pmos[vgs] @n.xc.xpr.xrt.nsg13_hv_pmos[ids] @n.xc.xpr.xst.nsg13_hv_nmos[ids] @n.xc.xpr.xst.nsg13_hv_nmos[ijd] @n.xc.xpr.xst.nsg13_hv_nmos[ijs]
print @n.xc.xpr.xr.nsg13_hv_pmos[ige] @n.xc.xpr.xr.nsg13_hv_pmos[igidl] @n.xc.xpr.xr.nsg13_hv_pmos[igisl] @n.xc.xpr.xr.nsg13_hv_pmos[igb] @n.xc.xpr.xrt.nsg13_hv_pmos[ijd] @n.xc.xpr.xrt.nsg13_hv_pmos[ijs] @n.xc.xpr.xrt.nsg13_hv_pmos[vds] @n.xc.xpr.xrt.nsg13_hv_pmos[idb]
print @n.xc.xota.xmco.nsg13_hv_nmos[gm] @n.xc.xota.xmco.nsg13_hv_nmos[gds] @n.xc.xota.xmqo.nsg13_lv_pmos[gm] @n.xc.xota.xmqo.nsg13_lv_pmos[gds] @n.xc.xota.xmpo.nsg13_lv_pmos[gds] @n.xc.xota.xmso.nsg13_lv_nmos[gds] @n.xc.xota.xmin.nsg13_hv_pmos[gds] @n.xc.xota.xmin.nsg13_hv_pmos[gm] @n.xc.xso.nsg13_lv_nmos[gds] @n.xc.xso.nsg13_lv_nmos[ids]
ac dec 20 0.01 10meg
meas ac gain_db find vdb(out) at=1k
meas ac gain_vv find vm(out) at=1k
let aol = vm(out)/vm(xc.x)
meas ac ota_gain find aol at=1k
meas ac ota_gain_10 find aol at=10
let gmax = vecmax(vm(out))
meas ac hp_hz when vm(out)=gain_vv/1.41421356 rise=1

.endc
.end
