* ==============================================================================
* alcap_pseudores.spice    balanced pseudo-resistors and level shift
* ==============================================================================

.subckt alcap_pseudores X Y T VT OUT VBLS RST REF VDD VSS

* ------------------------------------------------------------------------------
* Pseudo-resistors
* ------------------------------------------------------------------------------

* R: HV PMOS, well on Y, gate on T. T carries OUT/9 and Y carries OUT/n of
* the follower, so the gate follows the X-Y swing by about 1 - n/2 of the
* PMOS and the current stays odd. Same L as the tune replica (hv_pmos, L 2u).
XR    X  T  Y  Y   sg13_hv_pmos w=0.3u l=2u

* RT: ties T to VT at VSG = 0, ten times R or more, so the T node's pole
* stays far below the high-pass corner
XRT   T  VT VT VT  sg13_hv_pmos w=0.3u l=2u

* ------------------------------------------------------------------------------
* Level-shift follower
* ------------------------------------------------------------------------------

* 150 nA, VGS about 0.3 V with body effect, so OUT sits near REF + 0.3 V
* (lv_nmos, L 8u, 0.3 uA/um); replicated for VOREF in alcap_bias
XLS   VDD OUT Y  VSS sg13_lv_nmos w=0.5u l=8u
XLSI  Y  VBLS VSS VSS sg13_lv_nmos w=1u l=8u

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------

* thick oxide, so no gate current reaches X or T; n+ junction leakage at
* 0.25 V reverse is 0.02 to 0.3 fA (hv_nmos, every corner)
XSX   X  RST REF VSS sg13_hv_nmos w=0.3u l=0.45u
XST   T  RST VT  VSS sg13_hv_nmos w=0.3u l=0.45u

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XCWY  Y  VSS cparasitic c=2f
XCWX  X  Y   cparasitic c=0.05f

.ends alcap_pseudores
