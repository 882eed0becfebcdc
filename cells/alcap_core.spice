* ==============================================================================
* alcap_core.spice    amplifier core with T-network feedback
* ==============================================================================

.subckt alcap_core ELEC REF RST FAST OUT VT VBN VBNC VBP VBPC VBLS VOREF VFAST VDD VSS

* ------------------------------------------------------------------------------
* Amplifier and DC feedback
* ------------------------------------------------------------------------------

XOTA  X REF OUT VBP VBPC VBN VBNC VDD VSS alcap_ota
XPR   X Y T VT OUT VBLS RST FAST VFAST REF VDD VSS alcap_pseudores

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* unit Cu = 125 fF (cap_cmim 9.08u square); gain C1/Cgain with
* Cgain = C2 C4 / (C2 + C3 + C4) = Cu/9, so 12 x 9 = 108

* The cap_cmim model has 55 mohm in series with its top plate (PLUS). At a
* teraohm node that series resistor leaves a rounding error of a few fA in
* the operating point, so bottom plates (MINUS) face X and T wherever the
* other plate allows, and T has no top plate at all.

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

* C2 and C4, one unit each
XC2_0  X    T   cap_cmim w=9.08u l=9.08u
XC4_0  OUT  T   cap_cmim w=9.08u l=9.08u

* C3, 7 units, bottom plate on T
XC3_0  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_1  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_2  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_3  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_4  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_5  VSS  T   cap_cmim w=9.08u l=9.08u
XC3_6  VSS  T   cap_cmim w=9.08u l=9.08u

* ------------------------------------------------------------------------------
* Reset of the output level
* ------------------------------------------------------------------------------

XSO   OUT RST VOREF VSS sg13_lv_nmos w=1u l=0.13u

.ends alcap_core
