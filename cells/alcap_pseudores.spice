* ==============================================================================
* alcap_pseudores.spice    balanced pseudo-resistors and level shift
* ==============================================================================

.subckt alcap_pseudores X Y T VT VTG OUT VBLS RST FAST VFAST REF VDD VSS

* ------------------------------------------------------------------------------
* Pseudo-resistors
* ------------------------------------------------------------------------------

* R: HV PMOS, well on Y, gate on T. T carries OUT/9 and Y carries OUT/n of
* the follower, so the gate follows the X-Y swing by about 1 - n/2 of the
* PMOS and the current stays odd. Same L as the tune replica (hv_pmos, L 2u).
XR    X  T  Y  Y   sg13_hv_pmos w=0.3u l=2u

* RT: sixteen of R's fingers in series at R's own VSG (VTG from alcap_tune),
* so the T node's pole stays far below the high-pass corner at every code
XRT1  T    VTG RT1  VT   sg13_hv_pmos w=0.3u l=2u
XRT2  RT1  VTG RT2  VT   sg13_hv_pmos w=0.3u l=2u
XRT3  RT2  VTG RT3  VT   sg13_hv_pmos w=0.3u l=2u
XRT4  RT3  VTG RT4  VT   sg13_hv_pmos w=0.3u l=2u
XRT5  RT4  VTG RT5  VT   sg13_hv_pmos w=0.3u l=2u
XRT6  RT5  VTG RT6  VT   sg13_hv_pmos w=0.3u l=2u
XRT7  RT6  VTG RT7  VT   sg13_hv_pmos w=0.3u l=2u
XRT8  RT7  VTG RT8  VT   sg13_hv_pmos w=0.3u l=2u
XRT9  RT8  VTG RT9  VT   sg13_hv_pmos w=0.3u l=2u
XRT10 RT9  VTG RT10 VT   sg13_hv_pmos w=0.3u l=2u
XRT11 RT10 VTG RT11 VT   sg13_hv_pmos w=0.3u l=2u
XRT12 RT11 VTG RT12 VT   sg13_hv_pmos w=0.3u l=2u
XRT13 RT12 VTG RT13 VT   sg13_hv_pmos w=0.3u l=2u
XRT14 RT13 VTG RT14 VT   sg13_hv_pmos w=0.3u l=2u
XRT15 RT14 VTG RT15 VT   sg13_hv_pmos w=0.3u l=2u
XRT16 RT15 VTG VT   VT   sg13_hv_pmos w=0.3u l=2u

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
* Fast-settle path
* ------------------------------------------------------------------------------

* One finger from X to Y, gate at VFAST. The replica in alcap_bias is 128
* fingers of 0.3u by 1u at 2.5 nA, and at equal VGS an L 8u finger carries
* 0.54 to 0.78 of an L 1u finger's current per um (hv_nmos, VGS 0.4 V, every
* corner), so XF carries about 27 pA in weak inversion, UT/27 pA = 1 Gohm.
* Fingers in series must not be used: the gate's fall traps charge on their
* inner nodes, which then leaks onto X for milliseconds after release.
XF    X   GF  Y   VSS  sg13_hv_nmos w=0.6u l=8u

* half-size dummy on X, gate swung the other way over the same range, drawn
* as two halves in series. The extraction gives a device whose drain and
* source share a net the whole Metal1 area of that net as junction, which
* would put a 3 um2 diode on X. The inner node FM floats only while FAST
* holds X, and its charge moves OUT by about 4 mV more at the release.
XFD1  X   GD  FM  VSS  sg13_hv_nmos w=0.3u l=4u
XFD2  FM  GD  X   VSS  sg13_hv_nmos w=0.3u l=4u

* gate drive: GF at VFAST while FAST is high, GD its complement, both
* between VSS and VFAST. The pull-downs are HV, because VFAST is fed by
* 2.5 nA and an off LV NMOS leaks 1.3 nA/um at ff_hot (hv_nmos 2.2 pA/um).
XFBN  FB  FAST VSS   VSS    sg13_lv_nmos w=0.3u l=0.13u
XFBP  FB  FAST VDD   VDD    sg13_lv_pmos w=0.3u l=0.13u
XGFN  GF  FB   VSS   VSS    sg13_hv_nmos w=0.3u l=0.45u
XGFP  GF  FB   VFAST VFAST  sg13_lv_pmos w=0.3u l=0.13u
XGDN  GD  FAST VSS   VSS    sg13_hv_nmos w=0.3u l=0.45u
XGDP  GD  FAST VFAST VFAST  sg13_lv_pmos w=0.3u l=0.13u

.ends alcap_pseudores
