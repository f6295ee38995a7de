# ------------------------------------------------------------------------------
# figures.tcl    slack, derate, area and power of the routed logic
# ------------------------------------------------------------------------------

set results  $::env(PITVANE_RESULTS)
set platform $::env(PLATFORM_DIR)

# ------------------------------------------------------------------------------
# Final database
# ------------------------------------------------------------------------------

# The flow times slow and fast. Power is taken at typical, which it never loads.
define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc figure { name scene value } {
    puts "figure $name $scene $value"
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

proc worst_slack { kind scene } {
    set paths [find_timing_paths -path_delay $kind -scenes $scene -group_path_count 1 -endpoint_path_count 1]
    if { [llength $paths] == 0 } {
        error "no $kind paths at $scene"
    }
    set worst {}
    foreach path $paths {
        set slack [get_property $path slack]
        if { $worst eq {} || $slack < $worst } {
            set worst $slack
        }
    }
    return $worst
}

foreach scene {slow fast} {
    figure setup $scene [worst_slack max $scene]
    figure hold  $scene [worst_slack min $scene]
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
        continue
    }
    set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $terminals >= 2 && [$net getWire] eq "NULL" } {
        incr unrouted
    }
}
figure unrouted all $unrouted

# ------------------------------------------------------------------------------
# Cells and area
# ------------------------------------------------------------------------------

set cells 0
set fill  0
set area  0.0
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP} } {
        incr fill
        continue
    }
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron) }]
}
figure cells all $cells
figure fill  all $fill
figure area  all [format %.1f $area]

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Every data input toggles 0.1 times a clock period, and OpenSTA carries that
# through the logic
set_power_activity -input -activity 0.1
report_power -scene typ -digits 4 > $::env(PITVANE_POWER)

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

# The derate is read back from the timer. The worst register path of each kind
# is timed again with the derates removed, and the ratio of its arrivals is
# the factor that the timing used. Every delay on the path, clock included,
# counts from a rising edge at time zero.
proc register_path { kind scene } {
    set paths [find_timing_paths -path_delay $kind -scenes $scene -sort_by_slack \
        -from [all_registers -clock_pins] -to [all_registers -data_pins]]
    if { [llength $paths] == 0 } {
        error "no register $kind path at $scene"
    }
    set path [lindex $paths 0]
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    return [list [get_full_name [get_property $path startpoint]] \
                 [get_full_name [get_property $path endpoint]] $arrival]
}

proc arrival_through { kind scene start end } {
    set path [lindex [find_timing_paths -path_delay $kind -scenes $scene \
        -through [get_pins $start] -to [get_pins $end]] 0]
    return [get_property [lindex [get_property $path points] end] arrival]
}

set measured {}
foreach scene {slow fast} {
    foreach kind {max min} {
        lappend measured [list $kind $scene {*}[register_path $kind $scene]]
    }
}

unset_timing_derate

foreach entry $measured {
    lassign $entry kind scene start end derated
    set plain [arrival_through $kind $scene $start $end]
    if { $plain <= 0 } {
        error "path $start to $end has no arrival without derates"
    }
    set name [expr { $kind eq "max" ? "late" : "early" }]
    figure $name $scene [format %.5f [expr { $derated / $plain }]]
}

# ------------------------------------------------------------------------------
# Power in lock
# ------------------------------------------------------------------------------

# In lock FB runs at the reference's 50 MHz, not the 200 MHz of a search
create_clock -name FB -period 20 [get_ports FB]
set_propagated_clock [get_clocks FB]
report_power -scene typ -digits 4 > $::env(PITVANE_POWER_LOCK)
