* ==============================================================================
* model_core.spice    small extracted core for the capacitance reader
* ==============================================================================
.subckt alcap_bias IBIAS REF VDD VSS
XC9 IBIAS VSS cap_cmim w=10u l=10u
.ends alcap_bias
.subckt alcap_core ELEC REF OUT VDD VSS
XC1A ELEC x cap_cmim l=10u w=10u
XC1B ELEC x cap_cmim l=10u w=10u
XC2 x t cap_cmim l=5u w=5u
XC3 VSS t cap_cmim l=10u w=10u m=2
XC4 OUT t cap_cmim l=5u w=5u
XR x t y y sg13_hv_pmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=2u
XRT t vt vt vt sg13_hv_pmos w=0.3u l=2u
XFD x gd x VSS sg13_hv_nmos w=0.3u l=4u
XW1 t VSS cparasitic c=2f
Cw0 ELEC x 1e-15
Cw1 x OUT 2.5e-16
Cw2 y x 5e-16
Cw3 VSS x 3f
Cw4 x xota_tail 4e-15
Cw5 OUT VSS 1.0e-14
Cw6 xota_tail VDD 6f
Cw7 x
+ REF 2f
.ends alcap_core
.end
