* ==============================================================================
* alcap_lpf.spice    switched-capacitor low-pass with level shift
* ==============================================================================

.subckt alcap_lpf OUT VOREF VSHIFT F PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------

* Every switch is a minimum device.  Even at ss_cold the on-resistance stays far
* below the 50 kohm and 200 kohm sources, and the small channel keeps both the
* injected charge and the gate current into the floating A and F nodes small.

* S1, OUT to A in phase 1
XMS1N OUT    PH1    A      VSS  sg13_lv_nmos w=0.15u l=0.13u
XMS1P OUT    PH1B   A      VDD  sg13_lv_pmos w=0.15u l=0.13u

* S3, B to VOREF in phase 1 early (bottom-plate sampling)
XMS3N VOREF  PH1E   B      VSS  sg13_lv_nmos w=0.15u l=0.13u
XMS3P VOREF  PH1EB  B      VDD  sg13_lv_pmos w=0.15u l=0.13u

* S2, A to F in phase 2; a gate of both types, because F rises to 0.58 V
* under the thd tone at ss_cold, where an NMOS alone runs out of overdrive
XMS2  A      PH2    F      VSS  sg13_lv_nmos w=0.15u l=0.13u
XMS2P A      PH2B   F      VDD  sg13_lv_pmos w=0.15u l=0.13u

* S4, B to VSHIFT in phase 2
XMS4  B      PH2    VSHIFT VSS  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------

* one 15.9 fF unit (3.2u by 3.2u), C6 of 7 units and C7 of 24 units, so the
* filter's own pole sits near 8.2 kHz. The amplifier's closed-loop pole and
* C6's charge on OUT at each phase 1 pull the corner at COL below it, and
* they pull harder as the loop's crossover falls from 47 kHz (ff, 0 C, bcs)
* to 25 kHz (70 C, wcs), so the ratio centres the corner on that span.
XC6A  A      B      cap_cmim w=3.2u l=3.2u
XC6B  A      B      cap_cmim w=3.2u l=3.2u
XC6C  A      B      cap_cmim w=3.2u l=3.2u
XC6D  A      B      cap_cmim w=3.2u l=3.2u
XC6E  A      B      cap_cmim w=3.2u l=3.2u
XC6F  A      B      cap_cmim w=3.2u l=3.2u
XC6G  A      B      cap_cmim w=3.2u l=3.2u

XC7A  F      VSS    cap_cmim w=3.2u l=3.2u
XC7B  F      VSS    cap_cmim w=3.2u l=3.2u
XC7C  F      VSS    cap_cmim w=3.2u l=3.2u
XC7D  F      VSS    cap_cmim w=3.2u l=3.2u
XC7E  F      VSS    cap_cmim w=3.2u l=3.2u
XC7F  F      VSS    cap_cmim w=3.2u l=3.2u
XC7G  F      VSS    cap_cmim w=3.2u l=3.2u
XC7H  F      VSS    cap_cmim w=3.2u l=3.2u
XC7I  F      VSS    cap_cmim w=3.2u l=3.2u
XC7J  F      VSS    cap_cmim w=3.2u l=3.2u
XC7K  F      VSS    cap_cmim w=3.2u l=3.2u
XC7L  F      VSS    cap_cmim w=3.2u l=3.2u
XC7M  F      VSS    cap_cmim w=3.2u l=3.2u
XC7N  F      VSS    cap_cmim w=3.2u l=3.2u
XC7O  F      VSS    cap_cmim w=3.2u l=3.2u
XC7P  F      VSS    cap_cmim w=3.2u l=3.2u
XC7Q  F      VSS    cap_cmim w=3.2u l=3.2u
XC7R  F      VSS    cap_cmim w=3.2u l=3.2u
XC7S  F      VSS    cap_cmim w=3.2u l=3.2u
XC7T  F      VSS    cap_cmim w=3.2u l=3.2u
XC7U  F      VSS    cap_cmim w=3.2u l=3.2u
XC7V  F      VSS    cap_cmim w=3.2u l=3.2u
XC7W  F      VSS    cap_cmim w=3.2u l=3.2u
XC7X  F      VSS    cap_cmim w=3.2u l=3.2u

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------

XWA   A      VSS    cparasitic c=3f
XWB   B      VSS    cparasitic c=3f
XWF   F      VSS    cparasitic c=5f

.ends alcap_lpf
