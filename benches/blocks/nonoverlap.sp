* non-overlapping clock block testbench
* ==============================================================================
* nonoverlap.sp    phase timing, static levels and supply current
* ==============================================================================

.include cells/alcap_nonoverlap.spice

* ------------------------------------------------------------------------------
* Supply, clock and loads
* ------------------------------------------------------------------------------

* CLK is held high for the first microsecond, then runs at 200 kHz
VDD   VDD    0      {vdd}
VCLK  CLKS   0      pulse({vdd} 0 1u 10n 10n 2.49u 5u)
RCLK  CLKS   CLK    1k

XNO   CLK PH1 PH1B PH1E PH1EB PH2 PH2B VDD 0 alcap_nonoverlap

* switch gates of the low-pass
XL1   PH1    0      cparasitic c=2f
XL2   PH1B   0      cparasitic c=2f
XL3   PH1E   0      cparasitic c=1f
XL4   PH1EB  0      cparasitic c=1f
XL5   PH2    0      cparasitic c=2f
XL6   PH2B   0      cparasitic c=2f

.control
tran 0.2n 21u
let half = v(vdd)[0]/2
let lo = v(vdd)[0]*0.1
let hi = v(vdd)[0]*0.9

* static levels with CLK high
meas tran static_ph1   find v(ph1)   at=0.9u
meas tran static_ph1e  find v(ph1e)  at=0.9u
meas tran static_ph2   find v(ph2)   at=0.9u
meas tran static_idd  find i(vdd)    at=0.9u

* phase 1 to phase 2, third clock period
meas tran t_ph1e_fall  when v(ph1e)=half  fall=3
meas tran t_ph1eb_rise when v(ph1eb)=half rise=3
meas tran t_ph1_fall   when v(ph1)=half   fall=3
meas tran t_ph1b_rise  when v(ph1b)=half  rise=3
meas tran t_ph2_rise   when v(ph2)=half   rise=3
meas tran t_ph2b_fall  when v(ph2b)=half  fall=3
let early_lead_ns   = (t_ph1_fall - t_ph1e_fall)*1e9
let gap12_ns        = (t_ph2_rise - t_ph1_fall)*1e9
let gap12_pmos_ns   = (t_ph2b_fall - t_ph1b_rise)*1e9
let gap12_early_ns  = (t_ph2_rise - t_ph1eb_rise)*1e9
print early_lead_ns gap12_ns gap12_pmos_ns

* phase 2 to phase 1
meas tran t_ph2_fall   when v(ph2)=half   fall=3
meas tran t_ph2b_rise  when v(ph2b)=half  rise=3
meas tran t_ph1e_rise  when v(ph1e)=half  rise=3
meas tran t_ph1eb_fall when v(ph1eb)=half fall=3
meas tran t_ph1_rise   when v(ph1)=half   rise=3
meas tran t_ph1b_fall  when v(ph1b)=half  fall=3
let gap21_early_ns  = (t_ph1e_rise - t_ph2_fall)*1e9
let gap21_pmos_ns   = (t_ph1eb_fall - t_ph2b_rise)*1e9
let gap21_ns        = (t_ph1_rise - t_ph2_fall)*1e9
let gap21_tg_ns     = (t_ph1b_fall - t_ph2b_rise)*1e9
print gap21_early_ns gap21_pmos_ns gap21_ns gap21_tg_ns

* edges of the complements
meas tran ph1_fall_time trig v(ph1) val=hi fall=3 targ v(ph1) val=lo fall=3
meas tran ph2_rise_time trig v(ph2) val=lo rise=3 targ v(ph2) val=hi rise=3

* supply current over two whole periods
meas tran idd_avg avg i(vdd) from=11u to=21u
let idd_avg_na = -idd_avg*1e9
print idd_avg_na
.endc
.end
