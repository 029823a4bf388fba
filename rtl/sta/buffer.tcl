# Buffer trees for the synthesised netlist's high-fanout nets, before any placement:
# openroad -no_init -exit rtl/sta/buffer.tcl (make logic-synth, after rtl/sta/synth.tcl).
# yosys's abc maps each function with the smallest drive and buffers no net: rst156_n reaches
# about 1000 clear pins and some selects 200 to 300 gates, each from one flip-flop's output, and
# a delay through such a net (20 ns at slow) says nothing about the logic. OpenROAD's
# repair_design -pre_placement (the kit flow's resizer, run here on no placement) splits them
# into buffer trees and fixes the Liberty's slew, capacitance and fanout limits, under the same
# wire-load model as the timing (WIRE_LOAD, rtl/sta/sta.tcl's reasons). Clock nets are left
# alone (the SDC says which they are). It writes $LOGIC_OUT/crestrx_ctrl.v, which make logic-sta
# times; the port check of make logic-synth reads yosys's own netlist.
# the kit: ihp-sg13g2 under PDK_ROOT (/opt/pdk if unset), as the project's benches take it
set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
set out [expr {[info exists ::env(LOGIC_OUT)] ? $::env(LOGIC_OUT) : "$root/build/runs/logic"}]
set kit [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell]
set wire_load [expr {[info exists ::env(WIRE_LOAD)] ? $::env(WIRE_LOAD) : "1k"}]

read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
read_verilog [file join $out crestrx_ctrl_yosys.v]
link_design crestrx_ctrl
read_sdc [file join $here crestrx_ctrl.sdc]
# the kit flow's dont-use list (as synth.tcl)
set_dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set_wire_load_mode top
set_wire_load_model -name $wire_load
repair_design -pre_placement

# A clock net that data pins read too would load those pins with every clock pin of its domain,
# unbuffered until clock-tree synthesis. The tree will hang the clock pins behind its own buffers
# and leave the data pins on the source: one buffer in front of the clock pins stands for its
# root here (the clocks are ideal, so their timing at the flip-flops does not change; the flow's
# own tree replaces it). No net needs it since crestrx_retime's selects take ph, div's inverse
# twin, instead of div (clk156); it stays for a clock net that a change gives data pins again.
foreach clk [get_clocks *] {
    foreach src [get_property $clk sources] {
        if {[sta::object_type $src] ne "Pin"} { continue }
        set net [get_nets -of_objects $src]
        set clock_pins {}
        set data_pins 0
        foreach p [get_pins -of_objects $net] {
            if {[get_property $p direction] ne "input"} { continue }
            if {[get_property $p is_register_clock]} { lappend clock_pins $p } else { incr data_pins }
        }
        if {$data_pins > 0 && [llength $clock_pins] > 0} {
            set name [get_name $clk]
            insert_buffer -buffer_cell sg13g2_buf_16 -net $net -load_pins $clock_pins \
                -buffer_name ${name}_tree_root -net_name ${name}_tree
            puts "buffer.tcl: $name: [llength $clock_pins] clock pins behind ${name}_tree_root,\
                $data_pins data pins left on [get_full_name $src]"
        }
    }
}
report_design_area
write_verilog [file join $out crestrx_ctrl.v]
puts "buffer.tcl: wrote [file join $out crestrx_ctrl.v]"
