* ==============================================================================
* fixture.sp    electrode, reference, bias, pins and column load
* ==============================================================================

* ------------------------------------------------------------------------------
* Electrode model
* ------------------------------------------------------------------------------

RSER  VSRC  EL1   64k
RPAR  EL1   ELEC  1.65meg
CPAR  EL1   ELEC  1.4n

* ------------------------------------------------------------------------------
* Reference, bias and digital pins
* ------------------------------------------------------------------------------

* a shared reference's noise is common to every site, so its resistor is silent
VREF  REFIN 0     0.25
RREF  REFIN REF   1k noisy=0
IBIAS VDD   IBIAS 1u

* A bench that drives the tune code itself sets tune_inputs=1, and its code
* reaches the pins from TUNE2IN to TUNE0IN through 1 kohm, as RST and FAST do.
.param tune_inputs=0
.if (tune_inputs == 1)
RTN2  TUNE2IN TUNE2 1k
RTN1  TUNE1IN TUNE1 1k
RTN0  TUNE0IN TUNE0 1k
.else
VTN2  TUNE2 0     {vdd}
VTN1  TUNE1 0     0
VTN0  TUNE0 0     0
.endif

VSEL  SEL   0     {vdd}

* A bench that holds CLK still sets clock_held=1. F then floats between C7
* and the open S2, and its level is left to the leakage of S2's junctions and
* of the follower's thin gate, which ngspice cannot solve with gmin at 1e-18.
* The clock would hold F at VSHIFT's level, so 1 Gohm holds it there; F and
* COL reach no figure of such a bench, and the resistor is silent. A bench
* whose clock runs sets F's start with .ic instead, which holds it only while
* the transient finds its operating point.
.param clock_held=0
.if (clock_held == 1)
RFHOLD xdut.f xdut.vshift 1g noisy=0
.endif
RRST  RSTIN RST   1k
RFAST FASTIN FAST 1k
RCLK  CLKIN CLK   1k

* ------------------------------------------------------------------------------
* Channel and column
* ------------------------------------------------------------------------------

XDUT  ELEC REF IBIAS TUNE2 TUNE1 TUNE0 CLK SEL RST FAST COL VDD 0 alcap_channel
CCOL  COL   0     2p

* ------------------------------------------------------------------------------
* Solver
* ------------------------------------------------------------------------------

* X and T are teraohm nodes: the default gmin (1 Tohm) and abstol (1 pA)
* would set their levels, so both are taken far below the pseudo-resistors'
* currents. Newton then needs more than ngspice's 100 iterations from some
* mismatch samples, as R's current grows exponentially with X - Y, so the
* limit is 1000. The nodesets start it near the loop's own solution at tt.
.option gmin=1e-18 abstol=1e-18 itl1=1000
.nodeset v(xdut.xcore.x)=0.25 v(xdut.xcore.y)=0.25 v(xdut.out)=0.6
.nodeset v(xdut.xcore.t)=0.26 v(xdut.vt)=0.26
.nodeset v(xdut.f)=0.3 v(xdut.xlpf.a)=0.6 v(xdut.xlpf.b)=0.6
