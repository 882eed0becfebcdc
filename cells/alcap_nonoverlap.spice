* ==============================================================================
* alcap_nonoverlap.spice    two-phase non-overlapping clock with early phase 1
* ==============================================================================

.subckt alcap_nonoverlap CLK PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* L 0.5u keeps the crossbar current of the 10 ns input edges small
XMP0  CLKB   CLK    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.5u
XMN0  CLKB   CLK    VSS    VSS  sg13_lv_nmos w=0.15u l=0.5u

* ------------------------------------------------------------------------------
* Cross-coupled NOR pair
* ------------------------------------------------------------------------------

* phase 1 gate, NOR of CLKB and PH2
XMP1  P1     CLKB   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMP2  N1     PH2    P1     VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN1  N1     CLKB   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XMN2  N1     PH2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* phase 2 gate, NOR of CLK and PH1
XMP3  P2     CLK    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMP4  N2     PH1    P2     VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN3  N2     CLK    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XMN4  N2     PH1    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Phase 1 early and phase 1
* ------------------------------------------------------------------------------

* Each delay is a long-channel inverter into a MOS capacitor of about 25 fF
* (8 ns at ss_cold), sharpened by a short-channel inverter. The delays set
* the gaps between the phases and the lead of PH1E over PH1, so S3 opens
* before S1 and the sample does not depend on the signal.
XMP5  D1     N1     VDD    VDD  sg13_lv_pmos w=0.3u  l=2u
XMN5  D1     N1     VSS    VSS  sg13_lv_nmos w=0.15u l=2u
XMC1  VSS    D1     VSS    VSS  sg13_lv_nmos w=2u    l=2u
XMP6  PH1E   D1     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN6  PH1E   D1     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XMP7  PH1EB  PH1E   VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN7  PH1EB  PH1E   VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

XMP8  D2     PH1E   VDD    VDD  sg13_lv_pmos w=0.3u  l=2u
XMN8  D2     PH1E   VSS    VSS  sg13_lv_nmos w=0.15u l=2u
XMC2  VSS    D2     VSS    VSS  sg13_lv_nmos w=1u    l=2u
XMP9  PH1    D2     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN9  PH1    D2     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XMP10 PH1B   PH1    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN10 PH1B   PH1    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

XMP11 D3     N2     VDD    VDD  sg13_lv_pmos w=0.3u  l=2u
XMN11 D3     N2     VSS    VSS  sg13_lv_nmos w=0.15u l=2u
XMC3  VSS    D3     VSS    VSS  sg13_lv_nmos w=2u    l=2u
XMP12 PH2    D3     VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN12 PH2    D3     VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u
XMP13 PH2B   PH2    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMN13 PH2B   PH2    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

XW7   CLKB   VSS    cparasitic c=1f
XW8   P1     VSS    cparasitic c=1f
XW9   P2     VSS    cparasitic c=1f
XW10  N1     VSS    cparasitic c=1f
XW11  N2     VSS    cparasitic c=1f

XW1   PH1    VSS    cparasitic c=5f
XW2   PH1B   VSS    cparasitic c=5f
XW3   PH1E   VSS    cparasitic c=5f
XW4   PH1EB  VSS    cparasitic c=5f
XW5   PH2    VSS    cparasitic c=5f
XW6   PH2B   VSS    cparasitic c=5f

.ends alcap_nonoverlap
