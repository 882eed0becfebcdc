* ==============================================================================
* alcap_bias.spice    bias mirror, cascode gates, VOREF and VSHIFT
* ==============================================================================

.subckt alcap_bias IBIAS REF VBNC VBP VBPC VBLS VOREF VSHIFT VDD VSS

* ------------------------------------------------------------------------------
* Reference diode and PMOS master
* ------------------------------------------------------------------------------

* two sink units take IBIAS, degenerated like the OTA sinks (0.1 V)
XMN0  IBIAS  IBIAS  SN0   VSS  sg13_lv_nmos w=8u l=8u ng=2
XRN0  SN0    VSS    VSS        rhigh w=1u l=72u

* 1 uA into the PMOS master diode, two bias units of 0.5 uA
XMN1  VBP    IBIAS  SN1   VSS  sg13_lv_nmos w=8u l=8u ng=2
XRN1  SN1    VSS    VSS        rhigh w=1u l=72u
XMP0  VBP    VBP    VDD   VDD  sg13_lv_pmos w=4u l=2u ng=2

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------

* 0.5 uA through a long PMOS diode sets VBPC about 0.2 V below the mirror's VSG
XMN2  VBPC   IBIAS  SN2   VSS  sg13_lv_nmos w=4u l=8u
XRN2  SN2    VSS    VSS        rhigh w=1u l=145u
XMP1  VBPC   VBPC   VDD   VDD  sg13_lv_pmos w=1.5u l=8u

* 0.5 uA through a long HV diode on a degeneration replica sets VBNC, about
* 0.22 V above the cascodes' VGS (hv_nmos tt, 1 uA/um at L 8u)
XMP2  VBNC   VBP    VDD   VDD  sg13_lv_pmos w=2u l=2u
XMN3  VBNC   VBNC   SN3   VSS  sg13_hv_nmos w=3u l=8u
XRN3  SN3    VSS    VSS        rhigh w=1u l=145u

* ------------------------------------------------------------------------------
* Level-shift sink bias
* ------------------------------------------------------------------------------

* 150 nA (0.3 of a bias unit) into the diode that sets the LS sink gates
XMP3  VBLS   VBP    VDD   VDD  sg13_lv_pmos w=0.6u l=2u
XMN4  VBLS   VBLS   VSS   VSS  sg13_lv_nmos w=1u l=8u

* ------------------------------------------------------------------------------
* VOREF, replica of the amplifier's output level
* ------------------------------------------------------------------------------

* replica of LS at its current, with its source on REF; the matched sink returns
* the current, so REF takes only the mismatch of the two
XMP4  VOREF  VBP    VDD   VDD  sg13_lv_pmos w=0.6u l=2u
XMLR  VOREF  VOREF  REF   VSS  sg13_lv_nmos w=0.5u l=8u
XMN5  REF    VBLS   VSS   VSS  sg13_lv_nmos w=1u l=8u

* ------------------------------------------------------------------------------
* VSHIFT
* ------------------------------------------------------------------------------

* 0.5 uA in a long NMOS diode at 0.43 uA/um, about 0.30 V (lv_nmos tt, L 8u)
XMP5  VSHIFT VBP    VDD   VDD  sg13_lv_pmos w=2u l=2u
XMN6  VSHIFT VSHIFT VSS   VSS  sg13_lv_nmos w=1.2u l=8u

.ends alcap_bias
