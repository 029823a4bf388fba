# One corner of crestrx_ctrl's static timing: sta -no_splash -exit rtl/sta/sta.tcl (OpenSTA),
# run by rtl/sta/sta_report.py (make logic-sta), which reads what this prints. Settings from the
# environment:
#   STA_LIBERTY    the corner's Liberty            STA_NETLIST   the gate-level Verilog
#   STA_SDC        the constraints                 STA_TOP       the top module (crestrx_ctrl)
#   STA_CORNER     the corner's name (a label)     STA_PATHS     paths per group in the lists (10)
#   STA_WIRE_LOAD  the Liberty's wire-load model to time the nets with, or "none"
#   STA_EDGES_FROM, STA_EDGES_TO   (optional) cell patterns: the setup and hold path between them
#                  in full, with the clock edges the checks are made on
# Every part of the output sits between "crestrx_sta: <part> begin" and "crestrx_sta: <part> end"
# lines; the last line is "crestrx_sta: done". A Tcl error prints "crestrx_sta: error ..." and
# exits with status 1.
proc mark {s} { puts "crestrx_sta: $s" }
proc env_or {v d} { expr {[info exists ::env($v)] && $::env($v) ne "" ? $::env($v) : $d} }
proc fail {s} { mark "error $s"; exit 1 }

foreach v {STA_LIBERTY STA_NETLIST STA_SDC} {
    if {![info exists ::env($v)] || ![file readable $::env($v)]} {
        fail "$v: no readable file ([env_or $v {not set}])"
    }
}
set top [env_or STA_TOP crestrx_ctrl]
set corner [env_or STA_CORNER corner]
set paths [env_or STA_PATHS 10]
set wire_load [env_or STA_WIRE_LOAD none]

mark "begin corner $corner"
mark "liberty $::env(STA_LIBERTY)"
mark "netlist $::env(STA_NETLIST)"
mark "sdc $::env(STA_SDC)"
if {[catch {read_liberty $::env(STA_LIBERTY)} e]} { fail "read_liberty: $e" }
if {[catch {read_verilog $::env(STA_NETLIST)} e]} { fail "read_verilog: $e" }
if {[catch {link_design $top} e] || [llength [get_cells -quiet *]] == 0} {
    fail "link_design $top: $e"
}
mark "sdc begin"
if {[catch {read_sdc $::env(STA_SDC)} e]} { fail "read_sdc: $e" }
mark "sdc end"

# nets: the Liberty's wire-load model (no placement yet: sta_report.py's reasons)
set_wire_load_mode top
if {$wire_load ne "none"} {
    if {[catch {set_wire_load_model -name $wire_load} e]} { fail "wire load $wire_load: $e" }
}
mark "wire_load $wire_load mode top"

set area 0.0
set ncells 0
foreach c [get_cells *] {
    set lc [get_lib_cells -quiet -of_objects $c]
    if {$lc eq ""} { fail "cell [get_full_name $c] is not in the Liberty" }
    set area [expr {$area + [get_property $lc area]}]
    incr ncells
}
mark [format "cells %d area %.1f" $ncells $area]

# the derate in force, as OpenSTA writes it back
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    "crestrx_sta_[pid].sdc"]
write_sdc -digits 4 $tmp
set f [open $tmp]
foreach line [split [read $f] "\n"] {
    if {[string match "set_timing_derate*" $line]} { mark "derate $line" }
}
close $f
file delete $tmp

mark "check_setup begin"
check_setup -verbose
mark "check_setup end"

mark "worst begin"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
mark "worst end"

# the worst paths of each group, to read (max: setup and recovery; min: hold and removal)
foreach {part pd} {setup_json max hold_json min} {
    mark "$part begin"
    report_checks -path_delay $pd -format json -digits 6 -group_path_count $paths \
        -endpoint_path_count 1
    mark "$part end"
}
# and in full, the worst of each group
foreach {part pd} {setup_full max hold_full min} {
    mark "$part begin"
    report_checks -path_delay $pd -format full_clock_expanded -digits 4 \
        -fields {fanout cap slew}
    mark "$part end"
}

set ef [env_or STA_EDGES_FROM ""]
set et [env_or STA_EDGES_TO ""]
if {$ef ne "" && $et ne ""} {
    set from [get_cells -quiet $ef]
    set to [get_cells -quiet $et]
    if {$from eq "" || $to eq ""} { fail "edges: no cells match '$ef' or '$et'" }
    foreach {part pd} {edges_setup max edges_hold min} {
        mark "$part begin"
        report_checks -path_delay $pd -from $from -to $to -format full_clock_expanded -digits 4
        mark "$part end"
    }
}
mark "done"
