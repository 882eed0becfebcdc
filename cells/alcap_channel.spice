* ==============================================================================
* alcap_channel.spice    one recording site, electrode to column
* ==============================================================================

.subckt alcap_channel ELEC REF IBIAS TUNE2 TUNE1 TUNE0 CLK SEL RST FAST COL VDD VSS

* ------------------------------------------------------------------------------
* Bias and tune
* ------------------------------------------------------------------------------

XBIAS  IBIAS REF VBNC VBP VBPC VBLS VOREF VSHIFT VDD VSS VFAST alcap_bias
XTUNE  REF TUNE2 TUNE1 TUNE0 VBP VT VTG VDD VSS alcap_tune

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* the IBIAS net is the sinks' gate line (VBN)
XCORE  ELEC REF RST FAST OUT VT VTG IBIAS VBNC VBP VBPC VBLS VOREF VFAST VDD VSS alcap_core

* ------------------------------------------------------------------------------
* Filter and column buffer
* ------------------------------------------------------------------------------

XCLK   CLK PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS alcap_nonoverlap
XLPF   OUT VOREF VSHIFT F PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS alcap_lpf
XBUF   F SEL VBP COL VDD VSS alcap_buffer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

XCWO   OUT    VSS cparasitic c=10f
XCWV   VOREF  VSS cparasitic c=5f
XCWS   VSHIFT VSS cparasitic c=5f
XCWF   VFAST  VSS cparasitic c=5f
XCWB   VBP    VSS cparasitic c=10f
XCWC   COL    VSS cparasitic c=20f

.ends alcap_channel
