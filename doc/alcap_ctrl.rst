=============================
alcap_ctrl Controller
=============================

1. Design
=========

alcap_ctrl holds the channel's 3-bit tune code and runs the reset sequence of the amplifier. After power-up, after a settle request and after every load of a new code, it asserts RST, which ties X to REF, T to VT and OUT to VOREF, and FAST, which closes the fast-settle path across R. RST is released first and FAST later. The block is synthesisable SystemVerilog (``rtl/alcap_ctrl.sv``) clocked by the 200 kHz filter clock. It contains a two-stage reset synchroniser, a down-counter of the edges left until FAST falls, the registered RST and FAST outputs and the tune register, 20 registers in all.

2. Ports
========

The ports are listed in the table below. SETTLE, LOAD and CODE are sampled on the rising edge of CLK and must come from logic on the same clock.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 200 kHz filter clock
   * - RESET_N
     - in
     - asynchronous reset, low at power-up
   * - SETTLE
     - in
     - request for an amplifier reset
   * - LOAD
     - in
     - loads CODE into TUNE and starts the sequence
   * - CODE[2:0]
     - in
     - new tune code
   * - TUNE[2:0]
     - out
     - tune code, 100 after reset
   * - RST
     - out
     - hard reset of X, T and OUT, high resets
   * - FAST
     - out
     - fast-settle path across R, high settles

3. Sequence
===========

3.1 Normal operation
--------------------

The sequence starts on a rising edge of CLK. RST and FAST go high on that edge. RST falls on the RST_CYCLES-th edge after the start, and FAST falls FAST_CYCLES edges after RST. Both outputs come from registers, so they change only on CLK edges, apart from the assertion by RESET_N.

Three events start the sequence.

- At power-up, RESET_N is low, RST and FAST are high and TUNE is 100. RESET_N is released through the synchroniser, and the sequence starts on the second CLK edge after RESET_N rises. RST therefore falls RST_CYCLES + 2 edges after RESET_N rises.
- A settle request starts the sequence on every edge that samples SETTLE high. RST falls on the RST_CYCLES-th edge after SETTLE falls.
- An edge that samples LOAD high takes CODE into TUNE and starts the sequence.

3.2 Special cases
-----------------

While SETTLE is held high, RST and FAST stay high, because every edge starts the sequence again. The count begins when SETTLE falls.

A LOAD during a settle, whether in RST or in FAST, takes the new code and starts the sequence again from that edge. A LOAD held for several edges loads the code of each edge and starts the sequence on each.

RESET_N low at any time, FAST included, sets RST and FAST high and TUNE to 100 at once, without a CLK edge. The sequence then starts again as at power-up, with the mid-code. The two synchroniser edges after RESET_N rises ignore SETTLE, LOAD and CODE.

4. Parameters
=============

The two parameters below set the length of the sequence. Both may be changed, and every bench reads them from the design.

.. list-table::
   :header-rows: 1
   :widths: 20 12 16 52

   * - Parameter
     - Default
     - At 200 kHz
     - Range
   * - RST_CYCLES
     - 1000
     - 5 ms
     - at least 1
   * - FAST_CYCLES
     - 4000
     - 20 ms
     - at least 0, so FAST may end with RST

5. Verification
===============

5.1 Testbench
-------------

The logic bench (``benches/logic/run_logic.sh``) builds a Verilator testbench that runs four copies of alcap_ctrl side by side, one with the default parameters and three with short sequences (RST_CYCLES and FAST_CYCLES of 5 and 12, 2 and 1, 1 and 0). A C++ reference of the sequence, which counts edges up from each start where the RTL counts down, is compared with the outputs after each input change and each clock edge, four times a cycle. The directed cases also list the edges on which RST and FAST must fall. Registers start from random values. The cases are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - Stimulus
   * - power_up
     - RESET_N released between edges with every input low
   * - settle_held
     - SETTLE held for 2 RST_CYCLES + 5 edges
   * - load_during_settle
     - LOAD of 001 during RST, then of 110 during FAST
   * - load_while_recording
     - a single LOAD, LOAD held for three edges with changing codes, and SETTLE with LOAD
   * - reset_during_fast
     - RESET_N low in a high phase of CLK during FAST, released in a low phase, with LOAD held over the synchroniser edges
   * - random
     - 400,000 cycles with a fixed seed of SETTLE runs, LOAD runs with random codes and RESET_N pulses that start and end in either phase of CLK

The random case fails a lane whose run never met a fall of RST or FAST, a LOAD during RST or FAST, SETTLE held longer than RST, or RESET_N during FAST. The figure bench_failures counts every failed check.

The reset test (``benches/logic/reset_test.sv``) runs alcap_ctrl with its default parameters in Icarus. It asserts RESET_N 40 times, first at power-up with every input and CLK unknown, and then at random points of a running sequence with the data inputs made unknown and CLK unknown for part of the reset. Data stays unknown over the two synchroniser edges and is random after them. The figure reset_unknowns counts the output bits found X or Z, sampled twice a cycle from the assertion of RESET_N to 40 cycles after its release.

The planted fault ``tests/faults/fast_ends_with_rst.patch`` gives FAST the threshold of RST, so FAST falls with RST.

5.2 Results
-----------

The results of the RTL simulation are given in the table below, from the logic bench of the sign-off run that ``.ci/run`` made on a clean clone of commit 54828ad (``signoff run signoff/alcap.toml``, Verilator 5.046). The planted fault is the same bench in that run's fault group.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Result
     - Limit
     - Checks
   * - logic.bench_failures
     - 0
     - 0
     - 7.4 million
   * - logic.reset_unknowns
     - 0
     - 0
     - 5,040 samples of 5 bits
   * - logic.bench_failures with the planted fault
     - 1,413,855
     - 0
     - 7.4 million

6. Implementation
=================

``flow/run_flow.sh`` runs the kit's stock OpenROAD flow on alcap_ctrl with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners of the standard cells, a 5 us clock and 5% early and late derates (``flow/alcap_ctrl.sdc``). RESET_N is held to a delay of 500 ns, a tenth of the period, with no hold check, because its release passes the synchroniser. The table below gives the figures of the routed layout with OpenRCX parasitics, from the flow bench of the same sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Result
     - Limit
   * - flow.setup_slack_ns
     - 499.6 ns (slow)
     - 0 ns
   * - flow.hold_slack_ns
     - 0.101 ns (fast)
     - 0 ns
   * - flow.route_violations
     - 0
     - 0
   * - standard cells
     - 130 (2094 um²)
     -
   * - die
     - 111.8 by 111.8 um
     -

The setup figure is set by the bound on RESET_N. At the slow corner the worst path from a data input, behind its 2000 ns input delay, has 2998 ns of slack, and the recovery check of the released reset 4998.8 ns. The flow adds 15 buffers, mostly at the ports, and 10 hold buffers on the paths from the inputs, whose minimum delay is taken as zero.

7. Co-simulation
================

7.1 Controller in ngspice
-------------------------

``rtl/alcap_ctrl_cosim.v`` presents alcap_ctrl to ngspice's d_cosim as one input vector (CLK, RESET_N, SETTLE, LOAD, CODE[2:0]) and one output vector (TUNE[2:0], RST, FAST), each listed MSB first. ``scripts/build_cosim.sh FOLDER [RST_CYCLES FAST_CYCLES]`` compiles it with Icarus into ``FOLDER/alcap_ctrl.vvp``. d_cosim opens that file only when the analysis starts, so a deck can compile it into its own run folder from its control section. ``tests/test_ctrl_cosim.py`` runs ``tests/cases/ctrl_cosim.sp`` with RST_CYCLES of 3 and FAST_CYCLES of 5 and checks every fall of RST and FAST to within 0.1 us of its clock edge.

7.2 Settle bench
----------------

The settle bench (``benches/settle.sp``) takes RST, FAST and TUNE[2:0] of the channel from the controller, so the channel settles under the RTL's own sequence. Its controller contains the lines below. The names of the digital nodes carry ``d_`` because ngspice does not tell case apart.

.. code-block:: text

   .param tune_inputs=1

   .model ctrl       d_cosim delay={output_delay} simulation="ivlng" sim_args=["alcap_ctrl.vvp"]
   .model ctrl_clock d_osc cntl_array=[-1 1] freq_array=[200k 200k]
   .model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}
   .model to_analog  dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n

   aclock   0 d_clk ctrl_clock
   ainputs  [RESET_N SETTLE LOAD CODE2 CODE1 CODE0]
   +        [d_reset_n d_settle d_load d_code2 d_code1 d_code0] to_digital
   actrl    [d_clk d_reset_n d_settle d_load d_code2 d_code1 d_code0]
   +        [d_tune2 d_tune1 d_tune0 d_rst d_fast] ctrl
   aoutputs [d_tune2 d_tune1 d_tune0 d_rst d_fast]
   +        [TUNE2BIT TUNE1BIT TUNE0BIT RSTBIT FASTBIT] to_analog
   BRST     RSTIN 0 v = v(VDD) * v(RSTBIT)
   ...

   .control
   shell bash $ROOT/scripts/build_cosim.sh .
   ...

The controller counts its own clock, a digital oscillator whose first rising edge is at 2.5 us, because the bench holds the channel's CLK in phase 1. Its outputs reach the bridges 7.5 us (output_delay) after the clock edge that makes them. d_cosim cannot take Icarus back in time, and an output that falls inside an analog step makes it cut that step back, which the solver can refuse. With a delay longer than the bench's 5 us step limit no step is ever cut back. Each arrival is also a breakpoint of the bench's source VMARK, because a 10 ns edge of a bridge that follows a long step without one ends in "timestep too small". The bridges give unit levels that are scaled by VDD, so the pins come up with the supply as on the chip. RSTIN and FASTIN reach the channel through the fixture's 1 kohm resistors. With tune_inputs set to 1 the fixture replaces its tune sources VTN2 to VTN0 by 1 kohm resistors from TUNE2IN to TUNE0IN, and every other bench keeps the sources.

The bench's stimuli are placed for the default RST_CYCLES and FAST_CYCLES, and every release is read from the waveforms of RST and FAST at half the supply. A failed build is seen only as "Unable to open input file" in the log and as outputs that never move, and ngspice still exits 0. The bench therefore stops with an error unless RST is high at the end of the supply ramp, the code reads 100 before the load and 101 after it, and each release comes within 20 us (latency) after its planned time. The breakpoints of VMARK follow the same plan. A change of either parameter must be followed in the bench's plan.

The requests and the releases are given in the table below, from the settle bench of the sign-off run (RTL of alcap_ctrl with the extracted core). Each release is the time at which RST or FAST crosses half the supply, 7.5 us after the clock edge that makes it. The start is the clock edge that takes the request, and lies RST_CYCLES periods and the output delay before RST's release. The releases read the same at tt, ss_cold and ff_hot and in the 10 mismatch samples at tt and the 10 at ss_cold, 23 runs in all.

.. list-table::
   :header-rows: 1
   :widths: 34 24 21 21

   * - Request
     - Start
     - RST released
     - FAST released
   * - power-up, RESET_N rises at 1.000 ms
     - 1.0075 ms (second edge)
     - 6.0150 ms
     - 26.0150 ms
   * - SETTLE at 26.62 ms, after the electrode step
     - 26.6225 ms
     - 31.6300 ms
     - 51.6300 ms
   * - LOAD of code 101 at 52.14 ms
     - 52.1425 ms
     - 57.1500 ms
     - 77.1500 ms
