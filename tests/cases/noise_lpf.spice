* ==============================================================================
* noise_lpf.spice    small filter for the column noise estimate
* ==============================================================================
.subckt alcap_lpf OUT VOREF VSHIFT F PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS
XMS1N OUT PH1 A VSS sg13_lv_nmos w=0.15u l=0.13u
XMS2 A PH2 F VSS sg13_lv_nmos w=0.15u l=0.13u
* C6 of two units, C7 of six, and the wires on A and F
XC6A A B cap_cmim w=10u l=10u
XC6B B A cap_cmim w=10u l=10u
XC7 F VSS cap_cmim w=10u l=10u m=6
XWA A VSS cparasitic c=4f
XWF F VSS cparasitic c=6f
.ends alcap_lpf
.end
