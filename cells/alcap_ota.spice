* ==============================================================================
* alcap_ota.spice    folded-cascode OTA with HV PMOS input pair
* ==============================================================================

.subckt alcap_ota INN INP OUT VBP VBPC VBN VBNC VDD VSS

* ------------------------------------------------------------------------------
* Tail master
* ------------------------------------------------------------------------------

* The tail has its own gate line. VBP carries the bias master's flicker noise
* and follows VDD only as well as the master's NMOS allows, and either one
* moves the tail node, which reaches X through the pair's gate capacitance.

* one sink unit, 0.5 uA, so the tail tracks the sinks over corners
XMTN  TN   VBN  STN  VSS  sg13_lv_nmos w=4u   l=8u
XRTN  STN  VSS  VSS       rhigh w=1u l=181u

* The cascode's gate is on VBN, because VBT leaves only 0.17 V for both
* devices at ss_cold; 12.5 nA/um at L 2u, VGS 0.10 to 0.17 V (lv_nmos).
XMTC  VBT  VBN  TN   VSS  sg13_lv_nmos w=40u  l=2u  ng=8

* HV diode, 15 nA/um at L 8u, VSG 0.71 V (hv_pmos tt); an L 8u finger runs
* at 0.47 to 0.49 of the L 4u density at equal VSG (every corner), so the
* tail carries 11 times the master
XMTM  VBT  VBT  VDD  VDD  sg13_hv_pmos w=32u  l=8u  ng=4

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* 5.3 uA at 31 nA/um, gm/ID 14.9 (hv_pmos tt, L 4u); thick oxide for half the
* flicker noise of lv_pmos at this area, and gm/gds 2,400 for the PSRR
XMT   TAIL VBT  VDD  VDD  sg13_hv_pmos w=168u l=4u  ng=16

* HV pair: no gate current at X; 13 nA/um at L 1u, gm/ID 23.2, VSG 0.57 V
* (hv_pmos tt). A larger pair couples more of the tail node into X.
XMIN  FOUT INN  TAIL TAIL sg13_hv_pmos w=200u l=1u  ng=20
XMIP  FREF INP  TAIL TAIL sg13_hv_pmos w=200u l=1u  ng=20

* ------------------------------------------------------------------------------
* Degenerated folding sinks
* ------------------------------------------------------------------------------

* 6 units of w 4u l 8u at 0.5 uA, gm/ID 18.7 (lv_nmos tt); long L for low flicker noise
XMSR  FREF VBN  SREF VSS  sg13_lv_nmos w=24u  l=8u  ng=6
XMSO  FOUT VBN  SOUT VSS  sg13_lv_nmos w=24u  l=8u  ng=6

* 41 kohm, 0.13 V at 3 uA, cuts the sinks' noise current
XRSR  SREF VSS  VSS       rhigh w=1u l=30u
XRSO  SOUT VSS  VSS       rhigh w=1u l=30u

* ------------------------------------------------------------------------------
* Cascodes and output mirror
* ------------------------------------------------------------------------------

* 0.3 uA at 39 nA/um, gm/ID 24.9, VGS 0.16 V, gm/gds 68 (lv_nmos tt, L 8u).
* The low VGS puts VBNC 0.6 V below VDD at ss_cold, where its current source
* can be cascoded; with HV cascodes VBNC sat 0.16 V below VDD and followed it.
XMCR  DREF VBNC FREF VSS  sg13_lv_nmos w=8u   l=8u  ng=2
XMCO  OUT  VBNC FOUT VSS  sg13_lv_nmos w=8u   l=8u  ng=2

* 0.3 uA at 10 nA/um, gm/ID 24.7, VSG 0.34 V (lv_pmos tt, L 8u);
* low-voltage cascode mirror with its gate on DREF
XMPR  PREF DREF VDD  VDD  sg13_lv_pmos w=32u  l=8u  ng=2
XMPO  POUT DREF VDD  VDD  sg13_lv_pmos w=32u  l=8u  ng=2
XMQR  DREF VBPC PREF VDD  sg13_lv_pmos w=4u   l=2u
XMQO  OUT  VBPC POUT VDD  sg13_lv_pmos w=4u   l=2u

.ends alcap_ota
