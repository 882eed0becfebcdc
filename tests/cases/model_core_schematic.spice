* ==============================================================================
* model_core_schematic.spice    small core schematic with its own subcircuits
* ==============================================================================
.subckt alcap_ota INN INP OUT VDD VSS
XMIN FOUT INN TAIL TAIL sg13_hv_pmos w=20u l=1u
XMIP FREF INP TAIL TAIL sg13_hv_pmos w=20u l=1u
XMT TAIL VBT VDD VDD sg13_hv_pmos w=16u l=4u
XRS SOUT VSS VSS rhigh w=1u l=30u
Cm TAIL VSS 1f
.ends alcap_ota

.subckt alcap_pseudores X Y T VT VTG OUT VSS
XR X T Y Y sg13_hv_pmos w=0.3u l=2u
XRT1 T VTG RT1 VT sg13_hv_pmos w=0.3u l=2u
XRT2 RT1 VTG VT VT sg13_hv_pmos w=0.3u l=2u
XST T RST VT VSS sg13_hv_nmos w=0.3u l=0.45u
XLS Y OUT VSS alcap_follower
.ends alcap_pseudores

.subckt alcap_follower Y OUT VSS
XLS VDD OUT Y VSS sg13_lv_nmos w=0.5u l=8u
XLSI Y BIAS VSS VSS sg13_lv_nmos w=1u l=8u
.ends alcap_follower

.subckt alcap_core ELEC REF OUT VT VTG VDD VSS
XOTA X REF OUT VDD VSS alcap_ota
XPR X Y T VT VTG OUT VSS alcap_pseudores
XC1A ELEC X cap_cmim w=10u l=10u
XC1B ELEC X cap_cmim w=10u l=10u
XC2 X T cap_cmim w=5u l=5u
XC3 VSS T cap_cmim w=10u l=10u m=2
XC4 OUT T cap_cmim w=5u l=5u
XC5A OUT VSS cap_cmim w=10u l=10u
XC5B OUT VSS cap_cmim w=10u l=10u
.ends alcap_core
.end
