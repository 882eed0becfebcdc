* ==============================================================================
* alcap_core.spice    amplifier core with T-network feedback
* ==============================================================================

.subckt alcap_core ELEC REF RST FAST OUT VT VTG VBN VBNC VBP VBPC VBLS VOREF VFAST VDD VSS

* ------------------------------------------------------------------------------
* Amplifier and DC feedback
* ------------------------------------------------------------------------------

XOTA  X REF OUT VBP VBPC VBN VBNC VDD VSS alcap_ota
XPR   X Y T VT VTG OUT VBLS RST FAST VFAST REF VDD VSS alcap_pseudores

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* unit Cu = 125 fF (cap_cmim 9.08u square); gain C1/Cgain with
* Cgain = C2 C4 / (C2 + C3 + C4) = Cu/9, so 12 x 9 = 108

* The cap_cmim model has 55 mohm in series with its top plate (PLUS). On a
* teraohm node that resistor rounds the node's current in steps of about
* 1 fA (18 S times the last bit of 0.25 V), which can move X's rest point by
* tens of mV in the operating point, so X and T face bottom plates only.

* C1, 12 units, electrode on the top plate
XC1_0  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_1  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_2  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_3  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_4  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_5  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_6  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_7  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_8  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_9  ELEC X   cap_cmim w=9.08u l=9.08u
XC1_10 ELEC X   cap_cmim w=9.08u l=9.08u
XC1_11 ELEC X   cap_cmim w=9.08u l=9.08u

* C2, two pairs of units in series, top plates on the floating node XT
XC2_0  XT   X   cap_cmim w=9.08u l=9.08u
XC2_1  XT   X   cap_cmim w=9.08u l=9.08u
XC2_2  XT   T   cap_cmim w=9.08u l=9.08u
XC2_3  XT   T   cap_cmim w=9.08u l=9.08u

* C4, one unit
XC4_0  OUT  T   cap_cmim w=9.08u l=9.08u

* C3, 7 units, bottom plate on T
XC3_0  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_1  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_2  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_3  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_4  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_5  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_6  VSS  T   cap_cmim w=9.08u l=9.08u

* C5, 12 units on OUT: the loop crosses over near 40 kHz instead of 240 kHz,
* so little of OUT's white noise is left above 100 kHz to fold in the
* 200 kHz sampler. 1.5 pF keeps 13.5:1 to C6, as C1 does.
XC5_0  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_1  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_2  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_3  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_4  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_5  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_6  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_7  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_8  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_9  OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_10 OUT  VSS  cap_cmim w=9.08u l=9.08u
XC5_11 OUT  VSS  cap_cmim w=9.08u l=9.08u

* ------------------------------------------------------------------------------
* Reset of the output level
* ------------------------------------------------------------------------------

* transmission gate, because VOREF (0.65 V) leaves an NMOS alone about
* 0.5 V of VGS at ss_cold, under its threshold
XSON  OUT  RST   VOREF VSS  sg13_lv_nmos w=1u l=0.13u
XSOP  OUT  RSTB  VOREF VDD  sg13_lv_pmos w=1u l=0.13u
XRBN  RSTB RST   VSS   VSS  sg13_lv_nmos w=0.3u l=0.13u
XRBP  RSTB RST   VDD   VDD  sg13_lv_pmos w=0.3u l=0.13u

.ends alcap_core
