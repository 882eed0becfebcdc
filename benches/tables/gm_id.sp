* gm/ID sweeps of the kit's MOS
* ==============================================================================
* gm_id.sp    gate sweeps of the four MOS kinds
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* |VDS| = 0.6 V and VSB = 0 for every device.  The PMOS gate follows the swept
* NMOS gate with the opposite sign.
VG    GN  0   0
EGP   GP  0   GN  0   -1
VDN   DN  0   0.6
VDP   DP  0   -0.6

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* low-voltage nmos
XLVN0 DN  GN  0   0   sg13_lv_nmos  w=10u l=0.13u
XLVN1 DN  GN  0   0   sg13_lv_nmos  w=10u l=0.5u
XLVN2 DN  GN  0   0   sg13_lv_nmos  w=10u l=1u
XLVN3 DN  GN  0   0   sg13_lv_nmos  w=10u l=2u
XLVN4 DN  GN  0   0   sg13_lv_nmos  w=10u l=4u
XLVN5 DN  GN  0   0   sg13_lv_nmos  w=10u l=8u

* low-voltage pmos
XLVP0 DP  GP  0   0   sg13_lv_pmos  w=10u l=0.13u
XLVP1 DP  GP  0   0   sg13_lv_pmos  w=10u l=0.5u
XLVP2 DP  GP  0   0   sg13_lv_pmos  w=10u l=1u
XLVP3 DP  GP  0   0   sg13_lv_pmos  w=10u l=2u
XLVP4 DP  GP  0   0   sg13_lv_pmos  w=10u l=4u
XLVP5 DP  GP  0   0   sg13_lv_pmos  w=10u l=8u

* high-voltage nmos
XHVN0 DN  GN  0   0   sg13_hv_nmos  w=10u l=0.45u
XHVN1 DN  GN  0   0   sg13_hv_nmos  w=10u l=1u
XHVN2 DN  GN  0   0   sg13_hv_nmos  w=10u l=2u
XHVN3 DN  GN  0   0   sg13_hv_nmos  w=10u l=4u
XHVN4 DN  GN  0   0   sg13_hv_nmos  w=10u l=8u

* high-voltage pmos
XHVP0 DP  GP  0   0   sg13_hv_pmos  w=10u l=0.4u
XHVP1 DP  GP  0   0   sg13_hv_pmos  w=10u l=1u
XHVP2 DP  GP  0   0   sg13_hv_pmos  w=10u l=2u
XHVP3 DP  GP  0   0   sg13_hv_pmos  w=10u l=4u
XHVP4 DP  GP  0   0   sg13_hv_pmos  w=10u l=8u

.option gmin=1e-18
.control
save @n.xlvn0.nsg13_lv_nmos[ids] @n.xlvn0.nsg13_lv_nmos[gm] @n.xlvn0.nsg13_lv_nmos[gds] @n.xlvn0.nsg13_lv_nmos[cgg] @n.xlvn0.nsg13_lv_nmos[vth]
save @n.xlvn1.nsg13_lv_nmos[ids] @n.xlvn1.nsg13_lv_nmos[gm] @n.xlvn1.nsg13_lv_nmos[gds] @n.xlvn1.nsg13_lv_nmos[cgg] @n.xlvn1.nsg13_lv_nmos[vth]
save @n.xlvn2.nsg13_lv_nmos[ids] @n.xlvn2.nsg13_lv_nmos[gm] @n.xlvn2.nsg13_lv_nmos[gds] @n.xlvn2.nsg13_lv_nmos[cgg] @n.xlvn2.nsg13_lv_nmos[vth]
save @n.xlvn3.nsg13_lv_nmos[ids] @n.xlvn3.nsg13_lv_nmos[gm] @n.xlvn3.nsg13_lv_nmos[gds] @n.xlvn3.nsg13_lv_nmos[cgg] @n.xlvn3.nsg13_lv_nmos[vth]
save @n.xlvn4.nsg13_lv_nmos[ids] @n.xlvn4.nsg13_lv_nmos[gm] @n.xlvn4.nsg13_lv_nmos[gds] @n.xlvn4.nsg13_lv_nmos[cgg] @n.xlvn4.nsg13_lv_nmos[vth]
save @n.xlvn5.nsg13_lv_nmos[ids] @n.xlvn5.nsg13_lv_nmos[gm] @n.xlvn5.nsg13_lv_nmos[gds] @n.xlvn5.nsg13_lv_nmos[cgg] @n.xlvn5.nsg13_lv_nmos[vth]
save @n.xlvp0.nsg13_lv_pmos[ids] @n.xlvp0.nsg13_lv_pmos[gm] @n.xlvp0.nsg13_lv_pmos[gds] @n.xlvp0.nsg13_lv_pmos[cgg] @n.xlvp0.nsg13_lv_pmos[vth]
save @n.xlvp1.nsg13_lv_pmos[ids] @n.xlvp1.nsg13_lv_pmos[gm] @n.xlvp1.nsg13_lv_pmos[gds] @n.xlvp1.nsg13_lv_pmos[cgg] @n.xlvp1.nsg13_lv_pmos[vth]
save @n.xlvp2.nsg13_lv_pmos[ids] @n.xlvp2.nsg13_lv_pmos[gm] @n.xlvp2.nsg13_lv_pmos[gds] @n.xlvp2.nsg13_lv_pmos[cgg] @n.xlvp2.nsg13_lv_pmos[vth]
save @n.xlvp3.nsg13_lv_pmos[ids] @n.xlvp3.nsg13_lv_pmos[gm] @n.xlvp3.nsg13_lv_pmos[gds] @n.xlvp3.nsg13_lv_pmos[cgg] @n.xlvp3.nsg13_lv_pmos[vth]
save @n.xlvp4.nsg13_lv_pmos[ids] @n.xlvp4.nsg13_lv_pmos[gm] @n.xlvp4.nsg13_lv_pmos[gds] @n.xlvp4.nsg13_lv_pmos[cgg] @n.xlvp4.nsg13_lv_pmos[vth]
save @n.xlvp5.nsg13_lv_pmos[ids] @n.xlvp5.nsg13_lv_pmos[gm] @n.xlvp5.nsg13_lv_pmos[gds] @n.xlvp5.nsg13_lv_pmos[cgg] @n.xlvp5.nsg13_lv_pmos[vth]
save @n.xhvn0.nsg13_hv_nmos[ids] @n.xhvn0.nsg13_hv_nmos[gm] @n.xhvn0.nsg13_hv_nmos[gds] @n.xhvn0.nsg13_hv_nmos[cgg] @n.xhvn0.nsg13_hv_nmos[vth]
save @n.xhvn1.nsg13_hv_nmos[ids] @n.xhvn1.nsg13_hv_nmos[gm] @n.xhvn1.nsg13_hv_nmos[gds] @n.xhvn1.nsg13_hv_nmos[cgg] @n.xhvn1.nsg13_hv_nmos[vth]
save @n.xhvn2.nsg13_hv_nmos[ids] @n.xhvn2.nsg13_hv_nmos[gm] @n.xhvn2.nsg13_hv_nmos[gds] @n.xhvn2.nsg13_hv_nmos[cgg] @n.xhvn2.nsg13_hv_nmos[vth]
save @n.xhvn3.nsg13_hv_nmos[ids] @n.xhvn3.nsg13_hv_nmos[gm] @n.xhvn3.nsg13_hv_nmos[gds] @n.xhvn3.nsg13_hv_nmos[cgg] @n.xhvn3.nsg13_hv_nmos[vth]
save @n.xhvn4.nsg13_hv_nmos[ids] @n.xhvn4.nsg13_hv_nmos[gm] @n.xhvn4.nsg13_hv_nmos[gds] @n.xhvn4.nsg13_hv_nmos[cgg] @n.xhvn4.nsg13_hv_nmos[vth]
save @n.xhvp0.nsg13_hv_pmos[ids] @n.xhvp0.nsg13_hv_pmos[gm] @n.xhvp0.nsg13_hv_pmos[gds] @n.xhvp0.nsg13_hv_pmos[cgg] @n.xhvp0.nsg13_hv_pmos[vth]
save @n.xhvp1.nsg13_hv_pmos[ids] @n.xhvp1.nsg13_hv_pmos[gm] @n.xhvp1.nsg13_hv_pmos[gds] @n.xhvp1.nsg13_hv_pmos[cgg] @n.xhvp1.nsg13_hv_pmos[vth]
save @n.xhvp2.nsg13_hv_pmos[ids] @n.xhvp2.nsg13_hv_pmos[gm] @n.xhvp2.nsg13_hv_pmos[gds] @n.xhvp2.nsg13_hv_pmos[cgg] @n.xhvp2.nsg13_hv_pmos[vth]
save @n.xhvp3.nsg13_hv_pmos[ids] @n.xhvp3.nsg13_hv_pmos[gm] @n.xhvp3.nsg13_hv_pmos[gds] @n.xhvp3.nsg13_hv_pmos[cgg] @n.xhvp3.nsg13_hv_pmos[vth]
save @n.xhvp4.nsg13_hv_pmos[ids] @n.xhvp4.nsg13_hv_pmos[gm] @n.xhvp4.nsg13_hv_pmos[gds] @n.xhvp4.nsg13_hv_pmos[cgg] @n.xhvp4.nsg13_hv_pmos[vth]
dc vg 0 1.2 0.02
set wr_singlescale
set wr_vecnames
wrdata sweep.txt all
.endc
.end
