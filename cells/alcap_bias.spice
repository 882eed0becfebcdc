* ==============================================================================
* alcap_bias.spice    bias mirror, cascode gates, VOREF and VSHIFT
* ==============================================================================

.subckt alcap_bias IBIAS REF VBNC VBP VBPC VBLS VOREF VSHIFT VDD VSS VFAST

* ------------------------------------------------------------------------------
* Reference diode and PMOS master
* ------------------------------------------------------------------------------

* two sink units take IBIAS, degenerated like the OTA sinks (0.13 V)
XMN0  IBIAS  IBIAS  SN0   VSS  sg13_lv_nmos w=8u l=8u ng=2
XRN0  SN0    VSS    VSS        rhigh w=1u l=90u

* half a sink unit, 0.25 uA into the PMOS master diode
XMN1  VBP    IBIAS  SN1   VSS  sg13_lv_nmos w=2u l=8u
XRN1  SN1    VSS    VSS        rhigh w=1u l=362u

* 0.06 uA/um at L 8u, VSG 0.43 V, gm/ID 15 (lv_pmos tt); an L 8u finger
* runs at 0.26 of the L 2u density at equal VSG (0.255 to 0.28 over corners),
* so a 2u by 2u finger on VBP still carries one bias unit of 0.5 uA. The
* master is long for low flicker noise on VBP, which VBNC's source mirrors.
XMP0  VBP    VBP    VDD   VDD  sg13_lv_pmos w=4u l=8u

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------

* an eighth of a sink unit takes 0.23 uA, since its degeneration drops
* little. The diode runs at only 0.23 uA/um (lv_pmos tt, L 8u), because a
* denser one puts VBPC low at ss_cold and squeezes the output cascode at
* OUT's peak.
XMN2  VBPC   IBIAS  SN2   VSS  sg13_lv_nmos w=0.5u l=8u
XRN2  SN2    VSS    VSS        rhigh w=1u l=181u
XMP1  VBPC   VBPC   VDD   VDD  sg13_lv_pmos w=1u l=8u

* VBNC is an HV diode's VGS, which lies about 0.37 V above the LV cascodes'
* VGS (12 nA/um at L 4u, VGS 0.54 V, hv_nmos tt, against 0.16 V, lv_nmos tt),
* so FOUT sits near 0.27 V. The diode is wide because FOUT + VDS,sat is the
* floor of OUT's trough at ff_hot, while the folding sinks under FOUT still
* keep 20 mV beyond their own VDS,sat at every corner. No resistor, so the
* line's impedance is 1/gm and little of the source's noise or supply error
* appears on it. The source is cascoded from VBPC, so VBNC does not follow VDD.
XMP2  PB2    VBP    VDD   VDD  sg13_lv_pmos w=2u l=8u
XMP2C VBNC   VBPC   PB2   VDD  sg13_lv_pmos w=2u l=2u
XMN3  VBNC   VBNC   VSS   VSS  sg13_hv_nmos w=20u l=4u ng=4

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

* 0.5 uA in a long NMOS diode at 0.21 uA/um, about 0.28 V (lv_nmos tt, L 8u);
* wide enough that COL keeps 20 mV of the follower's headroom under the thd
* tone at ss_cold
XMP5  VSHIFT VBP    VDD   VDD  sg13_lv_pmos w=2u l=2u
XMN6  VSHIFT VSHIFT VSS   VSS  sg13_lv_nmos w=2.4u l=8u

* ------------------------------------------------------------------------------
* VFAST
* ------------------------------------------------------------------------------

* 2.5 nA from the mirror: at the mirror's VSG an L 8u finger runs at 0.26
* of the L 2u density (lv_pmos, every corner), 0.3u of it at 20 nA, and
* eight in series divide that by eight
XMF1  FP1    VBP    VDD   VDD  sg13_lv_pmos w=0.3u l=8u
XMF2  FP2    VBP    FP1   VDD  sg13_lv_pmos w=0.3u l=8u
XMF3  FP3    VBP    FP2   VDD  sg13_lv_pmos w=0.3u l=8u
XMF4  FP4    VBP    FP3   VDD  sg13_lv_pmos w=0.3u l=8u
XMF5  FP5    VBP    FP4   VDD  sg13_lv_pmos w=0.3u l=8u
XMF6  FP6    VBP    FP5   VDD  sg13_lv_pmos w=0.3u l=8u
XMF7  FP7    VBP    FP6   VDD  sg13_lv_pmos w=0.3u l=8u
XMF8  VFAST  VBP    FP7   VDD  sg13_lv_pmos w=0.3u l=8u

* replica of the FAST device, source on REF: 128 fingers of 0.3u by 1u at
* 65 pA/um, deep in weak inversion (hv_nmos L 1u, gm/ID 28 to 31)
XMFR  VFAST  VFAST  REF   VSS  sg13_hv_nmos w=38.4u l=1u ng=128

.ends alcap_bias
