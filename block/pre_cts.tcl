# ----------------------------------------------------------------------------
# pre_cts.tcl: keeps the flow's hands off evslice cells
# ----------------------------------------------------------------------------
# Sourced by the flow before its clock-tree step (PRE_CTS_TCL).
# repair_clock_inverters takes any one-input !A cell for a clock inverter
# and clones it at every load pin, so every instance of ours is dont_touch.
# The nets our clock drivers make are dont_touch too, against the repair
# steps after the clock tree. The clock-tree step itself ignores a net's
# dont_touch; CTS_ARGS in config.mk keeps it off those nets.

set rows    $::env(EVSLICE_ROW_CELLS)
set drivers $::env(EVSLICE_CLOCK_DRIVERS)
if {$rows eq "" || $drivers eq ""} {
    error "pre_cts.tcl: EVSLICE_ROW_CELLS and EVSLICE_CLOCK_DRIVERS must name the cells"
}

set held 0
set nets 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [[$instance getMaster] getName]
    if {[lsearch -exact $rows $master] < 0} {
        continue
    }
    set name [$instance getName]
    set_dont_touch [get_cells $name]
    incr held
    if {[lsearch -exact $drivers $master] < 0} {
        continue
    }
    foreach pin [get_pins -of_objects [get_cells $name] -filter "direction==output"] {
        set net [get_nets -quiet -of_objects $pin]
        if {$net ne ""} {
            set_dont_touch $net
            incr nets
        }
    }
}
if {$held == 0} {
    error "pre_cts.tcl: the block holds no instance of [join $rows {, }]"
}
puts "pre_cts.tcl: dont_touch on $held instances of evslice cells and $nets nets of their clock drivers"
