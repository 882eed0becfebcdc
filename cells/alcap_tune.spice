* ==============================================================================
* alcap_tune.spice    replica loop and 3-bit code for the pseudo-resistor gate
* ==============================================================================

.subckt alcap_tune REF TUNE2 TUNE1 TUNE0 VBP VT VTG VDD VSS

* VT = REF + VSG(M1) - VSG(M2) - VSG(M3). With every device an HV PMOS of
* the pseudo-resistor's L, weak inversion and its well on its source, the
* thresholds cancel and the pseudo-resistor carries
* I(R) = S(R) S(M1) I(chain)^2 / (S(M2) S(M3) I(M1)), S = W/L.

* ------------------------------------------------------------------------------
* Currents
* ------------------------------------------------------------------------------

* two equal long fingers into A, one into the chain, so both currents
* follow the same device over corners (about 26 nA and 13 nA, lv_pmos tt)
XMPA  A     VBP   VDD   VDD  sg13_lv_pmos w=0.6u l=10u ng=2
XMPC  CD    VBP   VDD   VDD  sg13_lv_pmos w=0.3u l=10u

* chain current 1/90 of that through matched HV fingers, about 0.15 nA. LV
* fingers need a negative VGS at this density at ff_hot, and a plain
* W/L ratio of unlike devices drifted 6 times between ss_cold and ff_hot
XMNC  CD    CD    VSS   VSS  sg13_hv_nmos w=45u l=2u ng=90
XMNV  VT    CD    VSS   VSS  sg13_hv_nmos w=0.5u l=2u

* ------------------------------------------------------------------------------
* Follower M1, code-weighted
* ------------------------------------------------------------------------------

* every HV PMOS of the loop is built from the pseudo-resistor's own finger
* (0.3u by 2u), so narrow-width effects cancel too; a unit of three fingers
* runs at about 6 nA per square in weak inversion, and mid-code 100 selects
* 5 units
XM1A  VSS   REF   A     A    sg13_hv_pmos w=0.9u l=2u ng=3
XM1B  D0    REF   A     A    sg13_hv_pmos w=0.9u l=2u ng=3
XM1C  D1    REF   A     A    sg13_hv_pmos w=1.8u l=2u ng=6
XM1D  D2    REF   A     A    sg13_hv_pmos w=3.6u l=2u ng=12
XS0   D0    TUNE0 VSS   VSS  sg13_lv_nmos w=1u l=0.13u
XS1   D1    TUNE1 VSS   VSS  sg13_lv_nmos w=1u l=0.13u
XS2   D2    TUNE2 VSS   VSS  sg13_lv_nmos w=1u l=0.13u

* ------------------------------------------------------------------------------
* Diodes M2 and M3
* ------------------------------------------------------------------------------

* 90 fingers each, about 13 pA per square. S(M2) S(M3) sets the corner at
* every code: 90 rather than 60 fingers bring mid-code from 2.4 to about
* 1 Hz at tt, which takes a third off R's noise and stays above 0.3 Hz at
* ss_cold. VT rises by about 35 mV (0.26 V at tt).
XM2   B     B     A     A    sg13_hv_pmos w=27u l=2u ng=90
XM3   VT    VT    B     B    sg13_hv_pmos w=27u l=2u ng=90

XCWV  VT    VSS   cparasitic c=2f

* ------------------------------------------------------------------------------
* Gate of RT
* ------------------------------------------------------------------------------

* The same chain again, with its follower's gate on VT, so VTG - VT equals
* VT - REF and a finger of RT at VSG = VT - VTG carries R's current density
* at every code and corner. RT is that finger repeated in series.
XMPAT AT    VBP   VDD   VDD  sg13_lv_pmos w=0.6u l=10u ng=2
XMNVT VTG   CD    VSS   VSS  sg13_hv_nmos w=0.5u l=2u

XM1TA VSS   VT    AT    AT   sg13_hv_pmos w=0.9u l=2u ng=3
XM1TB DT0   VT    AT    AT   sg13_hv_pmos w=0.9u l=2u ng=3
XM1TC DT1   VT    AT    AT   sg13_hv_pmos w=1.8u l=2u ng=6
XM1TD DT2   VT    AT    AT   sg13_hv_pmos w=3.6u l=2u ng=12
XST0  DT0   TUNE0 VSS   VSS  sg13_lv_nmos w=1u l=0.13u
XST1  DT1   TUNE1 VSS   VSS  sg13_lv_nmos w=1u l=0.13u
XST2  DT2   TUNE2 VSS   VSS  sg13_lv_nmos w=1u l=0.13u

XM2T  BT    BT    AT    AT   sg13_hv_pmos w=27u l=2u ng=90
XM3T  VTG   VTG   BT    BT   sg13_hv_pmos w=27u l=2u ng=90

XCWG  VTG   VSS   cparasitic c=2f

.ends alcap_tune
