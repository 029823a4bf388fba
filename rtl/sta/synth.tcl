# crestrx_ctrl onto the kit's standard cells: yosys -c rtl/sta/synth.tcl (make logic-synth).
# Reads rtl/*.sv with read_slang, synthesises crestrx_ctrl flat, keeps the project's checks
# (check -assert, no latch), maps flip-flops (dfflibmap) and logic (abc, with a delay target)
# onto sg13g2_stdcell with the typical Liberty, ties constants to the kit's tie cells, prints
# the cells and the area, and writes the netlist (Verilog and JSON) to $LOGIC_OUT
# (default build/runs/logic). From the kit's OpenROAD platform (platforms/ihp-sg13g2/config.mk,
# read, not copied): the cells it never uses (DONT_USE_CELLS), its tie cells and ports
# (TIEHI/TIELO_CELL_AND_PORT).
yosys -import

set root [file normalize [file join [file dirname [info script]] .. ..]]
# the kit: ihp-sg13g2 under PDK_ROOT (/opt/pdk if unset), as the project's benches take it
set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set lib [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $lib]} { error "synth.tcl: no typical Liberty at $lib" }
set out [expr {[info exists ::env(LOGIC_OUT)] ? $::env(LOGIC_OUT) : "$root/build/runs/logic"}]
file mkdir $out

# the kit flow's dont-use list: clock-gating cells, the bus keeper, and a flip-flop it avoids
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach c $dont_use { lappend dont_use_args -dont_use $c }
# abc's delay target, ps: the word period 6.4 ns at the slow corner is about 3.2 ns at the
# typical one (the slow Liberty's delays are about twice the typical's), and clk312's 3.2 ns
# paths are flip-flop to flip-flop
set delay_ps 3200

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $sources] == 0} { error "synth.tcl: no rtl/*.sv" }
read_slang {*}$sources
hierarchy -check -top crestrx_ctrl
synth -flatten -top crestrx_ctrl
# the project's checks (make logic-synth before the kit's cells): no problem, no latch
check -assert
select -assert-none {t:$_DLATCH*} {t:$dlatch*} {t:$_SR_*}

# every flip-flop named after the register it holds (the SDC finds them so)
yosys rename -wire {t:$_*DFF*}
opt_clean -purge

# flip-flops, then logic, onto the kit's cells
dfflibmap -liberty $lib {*}$dont_use_args
opt
abc -liberty $lib -D $delay_ps {*}$dont_use_args
setundef -zero
splitnets
opt_clean -purge
# constants from the kit's tie cells, one for every constant bit
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# nothing but the kit's cells is left, and no problem
read_liberty -lib $lib
check -assert -mapped
tee -o $out/synth_stat.txt stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/crestrx_ctrl_yosys.v
write_json $out/crestrx_ctrl_yosys.json
