* ------------------------------------------------------------------------------
* clkgate.spice    Glitch-free tile clock gate
* ------------------------------------------------------------------------------

.subckt clkgate CLK EN TCLK VDD VSS

* ------------------------------------------------------------------------------
* Enable synchroniser
* ------------------------------------------------------------------------------

* EN clears both flip-flops at once, so the gate closes without waiting for
* CLK. Its release reaches the gate two CLK edges later, and only the first
* flip-flop can go metastable, because the second still holds a 0 then.
XSYNC1 EN1   CLK   VDD   EN    VDD   VSS   sg13g2_dfrbpq_1
XSYNC2 EN2   CLK   EN1   EN    VDD   VSS   sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Gate and driver
* ------------------------------------------------------------------------------

* The cell's latch is open while CLK is low, so a change of EN2 in the high
* phase waits for the next low phase and never cuts a pulse.
XGATE  GCLK  CLK   EN2   VDD   VSS   sg13g2_lgcp_1
XDRV   TCLK  GCLK  VDD   VSS   sg13g2_buf_4   ; 50 fF tile load at the top of band 3

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

XCW1   EN1   VSS   cparasitic c=1f
XCW2   EN2   VSS   cparasitic c=1f
XCW3   GCLK  VSS   cparasitic c=1f
XCW4   TCLK  VSS   cparasitic c=3f

.ends clkgate
