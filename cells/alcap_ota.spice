* ==============================================================================
* alcap_ota.spice    folded-cascode OTA with HV PMOS input pair
* ==============================================================================

.subckt alcap_ota INN INP OUT VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* 10 bias units at 0.5 uA, VSD,sat 0.13 V (gm/ID 14.6 at L 2u, lv_pmos tt)
XMT   TAIL VBP  VDD  VDD  sg13_lv_pmos w=20u  l=2u ng=10

* HV pair: no gate current at X; 25 nA/um at L 1u, gm/ID 21.7, VSG 0.60 V (hv_pmos tt)
XMIN  FOUT INN  TAIL TAIL sg13_hv_pmos w=100u l=1u ng=10
XMIP  FREF INP  TAIL TAIL sg13_hv_pmos w=100u l=1u ng=10

* ------------------------------------------------------------------------------
* Degenerated folding sinks
* ------------------------------------------------------------------------------

* 6 units of w 4u l 8u at 0.5 uA, gm/ID 17 (lv_nmos tt); long L for low flicker noise
XMSR  FREF VBN  SREF VSS  sg13_lv_nmos w=24u l=8u ng=6
XMSO  FOUT VBN  SOUT VSS  sg13_lv_nmos w=24u l=8u ng=6

* 33 kohm, 0.1 V at 3 uA, cuts the sinks' noise current
XRSR  SREF VSS VSS rhigh w=1u l=24u
XRSO  SOUT VSS VSS rhigh w=1u l=24u

* ------------------------------------------------------------------------------
* Cascodes and output mirror
* ------------------------------------------------------------------------------

* HV cascodes: lv_nmos reaches only gm/gds 35 to 65, hv_nmos 500 at L 4u;
* 0.5 uA at 16 nA/um, VGS 0.54 V, gm/ID 27 (hv_nmos tt)
XMCR  DREF VBNC FREF VSS  sg13_hv_nmos w=32u l=4u ng=4
XMCO  OUT  VBNC FOUT VSS  sg13_hv_nmos w=32u l=4u ng=4

* one bias unit each, low-voltage cascode mirror with its gate on DREF
XMPR  PREF DREF VDD  VDD  sg13_lv_pmos w=2u l=2u
XMPO  POUT DREF VDD  VDD  sg13_lv_pmos w=2u l=2u
XMQR  DREF VBPC PREF VDD  sg13_lv_pmos w=4u l=2u
XMQO  OUT  VBPC POUT VDD  sg13_lv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XCWT  TAIL VSS cparasitic c=5f
XCWO  OUT  VSS cparasitic c=10f
XCWR  FREF VSS cparasitic c=3f
XCWF  FOUT VSS cparasitic c=3f

.ends alcap_ota
