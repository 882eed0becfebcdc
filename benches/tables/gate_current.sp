* gate current of the kit's MOS
* ==============================================================================
* gate_current.sp    gate current at three biases, W/L = 10/1
* ==============================================================================

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Points 0 to 2 are (VGS, VDS) = (0.7, 0.6), (1.2, 0.6) and (0.3, 0) V, the
* first at the bias of the devices that touch X and T.  PMOS take the
* opposite signs.  VSB = 0 throughout.
VGN0  GN0  0   0.7
VGN1  GN1  0   1.2
VGN2  GN2  0   0.3
VDN   DN   0   0.6
VGP0  GP0  0   -0.7
VGP1  GP1  0   -1.2
VGP2  GP2  0   -0.3
VDP   DP   0   -0.6

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

XLVN0 DN   GN0 0   0   sg13_lv_nmos  w=10u l=1u
XLVN1 DN   GN1 0   0   sg13_lv_nmos  w=10u l=1u
XLVN2 0    GN2 0   0   sg13_lv_nmos  w=10u l=1u

XLVP0 DP   GP0 0   0   sg13_lv_pmos  w=10u l=1u
XLVP1 DP   GP1 0   0   sg13_lv_pmos  w=10u l=1u
XLVP2 0    GP2 0   0   sg13_lv_pmos  w=10u l=1u

XHVN0 DN   GN0 0   0   sg13_hv_nmos  w=10u l=1u
XHVN1 DN   GN1 0   0   sg13_hv_nmos  w=10u l=1u
XHVN2 0    GN2 0   0   sg13_hv_nmos  w=10u l=1u

XHVP0 DP   GP0 0   0   sg13_hv_pmos  w=10u l=1u
XHVP1 DP   GP1 0   0   sg13_hv_pmos  w=10u l=1u
XHVP2 0    GP2 0   0   sg13_hv_pmos  w=10u l=1u

.option gmin=1e-18
.control
op

* ------------------------------------------------------------------------------
* Gate currents
* ------------------------------------------------------------------------------

let ig_lvn0 = @n.xlvn0.nsg13_lv_nmos[ige]
let ig_lvn1 = @n.xlvn1.nsg13_lv_nmos[ige]
let ig_lvn2 = @n.xlvn2.nsg13_lv_nmos[ige]
let ig_lvp0 = @n.xlvp0.nsg13_lv_pmos[ige]
let ig_lvp1 = @n.xlvp1.nsg13_lv_pmos[ige]
let ig_lvp2 = @n.xlvp2.nsg13_lv_pmos[ige]
let ig_hvn0 = @n.xhvn0.nsg13_hv_nmos[ige]
let ig_hvn1 = @n.xhvn1.nsg13_hv_nmos[ige]
let ig_hvn2 = @n.xhvn2.nsg13_hv_nmos[ige]
let ig_hvp0 = @n.xhvp0.nsg13_hv_pmos[ige]
let ig_hvp1 = @n.xhvp1.nsg13_hv_pmos[ige]
let ig_hvp2 = @n.xhvp2.nsg13_hv_pmos[ige]
print ig_lvn0 ig_lvn1 ig_lvn2 ig_lvp0 ig_lvp1 ig_lvp2
print ig_hvn0 ig_hvn1 ig_hvn2 ig_hvp0 ig_hvp1 ig_hvp2
.endc
.end
