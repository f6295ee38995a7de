# ------------------------------------------------------------------------------
# pitvane_logic.sdc    clocks, ports and crossings of the logic
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# FB is taken at its fastest, during a band search. PCLK is the SoC's APB
# clock, which is not known here, so 100 MHz is assumed.
create_clock -name REF  -period 20 [get_ports REF]
create_clock -name FB   -period 5  [get_ports FB]
create_clock -name PCLK -period 10 [get_ports PCLK]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# 5 % on every cell and net, clocks included
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Port drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# APB, PCLK domain
# ------------------------------------------------------------------------------

set apb_inputs  [get_ports {PSEL PENABLE PWRITE PADDR[*] PWDATA[*]}]
set apb_outputs [get_ports {PRDATA[*] PREADY PSLVERR}]

set_input_delay  -clock PCLK -max 3.0 $apb_inputs
set_input_delay  -clock PCLK -min 0.5 $apb_inputs
set_output_delay -clock PCLK -max 3.0 $apb_outputs
set_output_delay -clock PCLK -min 0.0 $apb_outputs

# ------------------------------------------------------------------------------
# Analog controls, REF domain
# ------------------------------------------------------------------------------

set analog_outputs [get_ports {P[*] EXT B[*] C[*] PRESET HOLD DRST TRACK TCLK_EN LOCK}]
set analog_delay   4.0

set_output_delay -clock REF -max $analog_delay $analog_outputs
set_output_delay -clock REF -min 0.0 $analog_outputs

# the comparator decides on REF's rise
set_input_delay -clock REF -max $analog_delay [get_ports CMP]
set_input_delay -clock REF -min 0.0 [get_ports CMP]

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# RESETN asserts asynchronously and is released through a synchroniser in
# each domain, so it has a bound but no hold check. Its input delay only
# gives the port a clock, since the bound replaces every path's setup check.
set_input_delay -clock REF 0.0 [get_ports RESETN]
set_max_delay 5.0 -from [get_ports RESETN]
set_false_path -hold -from [get_ports RESETN]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# Each crossing is bounded from the launching register's clock pin to the
# first stage, without clock latency, and has no hold check. A Gray bus is
# bounded by one FB period, so its bits never skew by a whole count. An
# exception whose names match nothing stops the flow, because the timer
# would otherwise only warn and leave the crossing timed as synchronous.
proc crossing { bound from to } {
    if { [llength $from] == 0 || [llength $to] == 0 } {
        error "a crossing bounded at $bound ns matches no register or port"
    }
    set_max_delay $bound -ignore_clock_latency -from $from -to $to
    set_false_path -hold -from $from -to $to
}

# Gray counts between FB and REF
crossing 5.0 [get_clocks FB]  [get_pins {u_monitor.u_sync.stage*/D}]
crossing 5.0 [get_clocks REF] [get_pins {u_watchdog.u_sync.stage*/D}]

# APB request into REF. N and RECAL are held from the toggle until the
# acknowledge, so they cross unsynchronised and only need to beat the toggle.
crossing 10.0 [get_clocks PCLK] [get_pins {u_registers.u_request_sync.stage*/D}]
crossing 10.0 [get_cells {u_registers.request_n* u_registers.request_recal*}] [get_clocks REF]
crossing 10.0 [get_clocks REF]  [get_pins {u_registers.u_ack_sync.stage*/D}]

# Status snapshot into PCLK, held from its toggle until the acknowledge
crossing 10.0 [get_clocks REF]  [get_pins {u_registers.u_snap_sync.stage*/D}]
crossing 10.0 [get_clocks REF]  [get_pins {u_registers.snap_pclk*/D}]
crossing 10.0 [get_clocks PCLK] [get_pins {u_registers.u_snap_ack_sync.stage*/D}]

# REF_FLAG from FB into the status register and into the reset of the REF
# loss synchroniser
crossing 5.0 [get_clocks FB] [get_pins {u_registers.u_ref_flag_sync.stage*/D}]
crossing 5.0 [get_clocks FB] [get_pins {u_ref_lost.stage*/RESET_B u_ref_lost.rst_n*/RESET_B}]

# REF_FLAG also drives PRESET, HOLD, DRST, TCLK_EN and LOCK without a REF edge.
# The timer takes the output delay out of a bound to a port, so it is added
# back to leave 5 ns inside the block.
crossing [expr {$analog_delay + 5.0}] [get_cells {u_watchdog.ref_flag*}] [get_ports {PRESET HOLD DRST TCLK_EN LOCK}]
