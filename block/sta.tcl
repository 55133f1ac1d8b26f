# ----------------------------------------------------------------------------
# sta.tcl: routed evs_block timing at one corner
# ----------------------------------------------------------------------------
# Run as CORNER=tt|ss EVSLICE_ROW_CELLS="..." openroad -no_init -no_splash
# -exit block/sta.tcl, as make block-timing does. It writes
# build/block/timing_CORNER.txt, which evslice/blocktiming.py reads, and
# build/block/timing_CORNER.rpt with the paths in full.

proc fail {message} {
    puts stderr "block timing: $message"
    exit 1
}

# ---- inputs ----------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set results [file join $root build block results ihp-sg13g2 evs_block base]
set kit     [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
                 ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# kit Liberty and ours of each corner
set corners [dict create \
    tt [list [file join $kit sg13g2_stdcell_typ_1p20V_25C.lib]   [file join $root lib evslice_tt.lib]] \
    ss [list [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib] [file join $root lib evslice_ss.lib]]]

if {![info exists env(CORNER)] || ![dict exists $corners $env(CORNER)]} {
    fail "set CORNER to one of [join [dict keys $corners] {, }]"
}
set corner  $env(CORNER)
set libs    [dict get $corners $corner]
set odb     [file join $results 6_final.odb]
set sdc     [file join $results 6_final.sdc]
set spef    [file join $results 6_final.spef]
foreach path [concat $libs [list $odb $sdc $spef]] {
    if {![file isfile $path]} {
        fail "$path is missing; run make block first"
    }
}
set out       [file join $root build block timing_$corner.txt]
set paths_out [file join $root build block timing_$corner.rpt]
file delete -force $out $paths_out

# ---- design ----------------------------------------------------------------

foreach lib $libs {
    read_liberty $lib
}
read_db   $odb
read_sdc  $sdc
set_propagated_clock [all_clocks]
read_spef $spef

set lines [list "# evs_block timing at $corner, written by block/sta.tcl" "\[run\]" "corner $corner"]
foreach lib $libs {
    lappend lines "liberty $lib"
}
lappend lines "design $odb" "constraints $sdc" "parasitics $spef"

# One OpenSTA report as lines
proc captured {command} {
    sta::redirect_string_begin
    uplevel 1 $command
    return [split [string trimright [sta::redirect_string_end] "\n"] "\n"]
}

# ---- worst slack -----------------------------------------------------------

# Found first, since it brings the timing and the generated clocks' waveforms
# up to date for everything below.
set worst_lines [list "\[worst\]"]
foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 -endpoint_path_count 1]
    if {$ends eq ""} {
        fail "no $check path in the design"
    }
    set end [lindex $ends 0]
    lappend worst_lines [format "%s %.4f %s %s" $check [get_property $end slack] \
                       [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]]]
}

# ---- constraint checks -----------------------------------------------------

lappend lines "\[check_setup\]"
foreach line [captured {check_setup -verbose}] {
    if {[string trim $line] ne ""} {
        lappend lines $line
    }
}

# ---- parasitics ------------------------------------------------------------

# Drivers that the SPEF leaves bare, each with its net; a driver with no net
# (a CTS load cell's open output) carries "-".
lappend lines "\[parasitics\]"
set kind ""
foreach line [captured {report_parasitic_annotation -report_unannotated}] {
    if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count what]} {
        set kind [expr {$what eq "unannotated" ? "bare" : "partial"}]
        lappend lines "count $kind $count"
    } elseif {[regexp {^\s+(\S+)$} $line -> name] && $kind ne ""} {
        set net [get_nets -quiet -of_objects [concat [get_pins -quiet $name] [get_ports -quiet $name]]]
        lappend lines "$kind $name [expr {$net in {{} NULL} ? "-" : [get_full_name $net]}]"
    } elseif {[string trim $line] ne ""} {
        lappend lines "unread $line"
    }
}

# ---- clocks ----------------------------------------------------------------

lappend lines "\[clocks\]"
foreach clock [all_clocks] {
    # the clock's own period and edges, in seconds
    set waveform [$clock waveform]
    set sources  [lmap pin [get_property $clock sources] {get_full_name $pin}]
    lappend lines [format "%s %.4f %.4f %.4f %s" [get_name $clock] [expr {[$clock period] * 1e9}] \
                       [expr {[lindex $waveform 0] * 1e9}] [expr {[lindex $waveform 1] * 1e9}] [join $sources ,]]
}

# Instances whose clock-to-output arcs make a clock, walking back through
# the clocks that reach each maker's inputs.
proc makers {clock} {
    set found {}
    set todo [list $clock]
    set seen {}
    while {[llength $todo]} {
        set clock [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {[lsearch -exact $seen [get_name $clock]] >= 0 || ![get_property $clock is_generated]} {
            continue
        }
        lappend seen [get_name $clock]
        foreach source [get_property $clock sources] {
            set instance [$source instance]
            lappend found [get_full_name $instance]
            foreach pin [get_pins -of_objects $instance -filter "direction==input"] {
                lappend todo {*}[get_property $pin clocks]
            }
        }
    }
    return [lsort -unique $found]
}

# ---- our cells --------------------------------------------------------------

if {![info exists env(EVSLICE_ROW_CELLS)] || [string trim $env(EVSLICE_ROW_CELLS)] eq ""} {
    fail "set EVSLICE_ROW_CELLS to the library's row cells"
}
set ours {}
foreach cell [get_cells *] {
    if {[lsearch -exact $env(EVSLICE_ROW_CELLS) [get_property $cell ref_name]] >= 0} {
        lappend ours $cell
    }
}
lappend lines "\[cells\]"
foreach cell $ours {
    lappend lines "[get_full_name $cell] [get_property $cell ref_name]"
}

# ---- clocks and slews at our pins ------------------------------------------

# One line for each clock that reaches a pin of ours, with its sense against
# the clock's source and the latest arrival of each edge at the pin, or one
# line with no clock. A clock's arrivals are the tags marked "clock prop";
# the generated clocks' source paths ("genclk") are left out. Times in ns.
proc pin_clocks {vertex} {
    set found [dict create]
    foreach edge {rise fall} {
        set iterator [$vertex path_iterator $edge max]
        while {[$iterator has_next]} {
            set path [$iterator next]
            set tag  [$path tag]
            if {![regexp {^\d+ \S+ ([\^v])(?:max|min) (\S+) ([\^v]) \(clock prop\)} $tag -> at clock source]} {
                continue
            }
            set sense [expr {$at eq $source ? "positive" : "negative"}]
            set arrival [expr {[$path arrival] * 1e9}]
            if {[dict exists $found $clock $edge]} {
                lassign [dict get $found $clock $edge] other_sense other
                if {$other_sense ne $sense} {
                    set sense mixed
                }
                set arrival [expr {max($arrival, $other)}]
            }
            dict set found $clock $edge [list $sense $arrival]
        }
        $iterator finish
    }
    return $found
}

lappend lines "\[pins\]"
foreach cell $ours {
    foreach pin [get_pins -of_objects $cell] {
        set name   [get_full_name $pin]
        set vertex [lindex [$pin vertices] 0]
        if {$vertex eq "" || $vertex eq "NULL"} {
            fail "$name has no timing vertex"
        }
        set slews [format "%.4f %.4f" [expr {[$vertex slew rise max] * 1e9}] [expr {[$vertex slew fall max] * 1e9}]]
        set found [pin_clocks $vertex]
        if {[dict size $found] == 0} {
            lappend lines "$name [get_property $pin direction] - - - - $slews"
        }
        dict for {clock edges} $found {
            if {![dict exists $edges rise] || ![dict exists $edges fall]} {
                fail "$clock reaches $name on one edge only"
            }
            lassign [dict get $edges rise] rise_sense rise
            lassign [dict get $edges fall] fall_sense fall
            set sense [expr {$rise_sense eq $fall_sense ? $rise_sense : "mixed"}]
            lappend lines [format "%s %s %s %s %.4f %.4f %s" $name [get_property $pin direction] $clock $sense \
                               $rise $fall $slews]
        }
    }
}

# ---- least clock periods ---------------------------------------------------

# OpenSTA's min-period check of every clock pin whose Liberty gives a
# min_period, one line each: pin, clock period, least period, slack in ns.
# A report line of another form is passed on as unread.
lappend lines "\[periods\]"
set pin ""
foreach line [captured {report_check_types -min_period -verbose -max_count 100000 -digits 4}] {
    if {[regexp {^Pin: (\S+)$} $line -> pin]} {
        set period ""
        set least ""
    } elseif {[regexp {^\s+(-?[\d.]+)\s+period$} $line -> period]} {
    } elseif {[regexp {^\s+(-?[\d.]+)\s+min period$} $line -> least]} {
    } elseif {[regexp {^-+$} $line] || [string trim $line] eq ""} {
    } elseif {[regexp {^\s+(-?[\d.]+)\s+slack \((MET|VIOLATED)\)$} $line -> slack] && $pin ne ""
              && $period ne "" && $least ne ""} {
        # the report prints the least period negated, as it is taken off the period
        lappend lines [format "%s %.4f %.4f %.4f" $pin $period [expr {0.0 - $least}] $slack]
        set pin ""
    } else {
        lappend lines "unread $line"
    }
}

# ---- paths through each of our cells ---------------------------------------

# A cell's path either runs through its pins as data, or is launched or
# captured by a clock that the cell divides down. A path end lives only
# until the next search, so each one that may be the cell's worst is
# written out at once.
sta::set_report_path_format full_clock_expanded
lappend lines "\[paths\]"
set detail {}
foreach cell $ours {
    set name   [get_full_name $cell]
    set clocks {}
    foreach clock [all_clocks] {
        if {[lsearch -exact [makers $clock] $name] >= 0} {
            lappend clocks $clock
        }
    }
    foreach {check delay} {setup max hold min} {
        set worst {}
        foreach {via selection} [list data [list -through [get_pins -of_objects $cell]] \
                                      clock [list -from $clocks] clock [list -to $clocks]] {
            if {$via eq "clock" && $clocks eq ""} {
                continue
            }
            foreach end [find_timing_paths -path_delay $delay {*}$selection \
                             -group_path_count 1000 -endpoint_path_count 1] {
                set slack [get_property $end slack]
                lappend lines [format "%s %s %.4f %s %s %s" $name $check $slack \
                                   [get_full_name [get_property $end startpoint]] \
                                   [get_full_name [get_property $end endpoint]] $via]
                if {$worst eq "" || $slack < [lindex $worst 0]} {
                    sta::redirect_string_begin
                    sta::report_path_end $end
                    set worst [list $slack "==== $name $check, through its $via path" [sta::redirect_string_end]]
                }
            }
        }
        if {$worst ne ""} {
            lappend detail [lindex $worst 1] [lindex $worst 2]
        }
    }
}

lappend lines {*}$worst_lines "\[end\]"

# ---- reports ---------------------------------------------------------------

# Both files are written under temporary names and renamed at the end, so a
# run that stops leaves neither.
set handle [open $paths_out.part w]
puts $handle "evs_block at $corner: the worst path through each of our cells, clocks expanded\n"
puts $handle [join $detail "\n"]
puts $handle "\n==== power of each instance, the clocks' activity as OpenSTA propagates it\n"
puts $handle [join [captured {report_power -instances [get_cells *]}] "\n"]
close $handle
set handle [open $out.part w]
puts $handle [join $lines "\n"]
close $handle
file rename -force $paths_out.part $paths_out
file rename -force $out.part $out
puts "block timing: wrote $out and $paths_out"
