* ==============================================================================
* alcap_buffer.spice    PMOS source follower onto the column
* ==============================================================================

.subckt alcap_buffer F SEL VBP COL VDD VSS

* ------------------------------------------------------------------------------
* Select
* ------------------------------------------------------------------------------

XMSP  SELB   SEL    VDD    VDD  sg13_lv_pmos w=0.3u  l=0.13u
XMSN  SELB   SEL    VSS    VSS  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Current source
* ------------------------------------------------------------------------------

* 4 bias units, 2.0 uA at tt: only this source pulls the column up, and the
* 2 pF column at the 2 V/ms of the 324 mVpp, 2 kHz swing takes 4 nA; the
* rest sets the follower's gm, 47 uS, a 3.7 MHz pole with the column
* (lv_pmos tt, L 2u)
XMI   SRC    VBP    VDD    VDD  sg13_lv_pmos w=8u   l=2u ng=4

* series select switch, 6 mV at 2 uA, so the source keeps its VSD,sat
* below a 0.98 V column at 1.14 V
XMSS  COL    SELB   SRC    VDD  sg13_lv_pmos w=4u   l=0.13u

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------

* well on the source, no body effect; VSG 0.37 V at 0.2 uA/um (lv_pmos
* tt, L 0.5u, gm/ID 23), so COL sits near VSHIFT + 0.37 V
XMF   DF     F      COL    COL  sg13_lv_pmos w=10u  l=0.5u ng=2

* drain switch, so a deselected follower cannot pull the shared column down
XMSD  DF     SEL    VSS    VSS  sg13_lv_nmos w=2u   l=0.13u

.ends alcap_buffer
