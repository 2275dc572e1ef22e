# sta.tcl -- OpenSTA on a routed block with its extracted parasitics, one corner.
# sta -no_init -no_splash -exit sta.tcl, environment: STA_LIBS STA_NETLIST STA_SPEF STA_TOP STA_SDC STA_OUT
#   STA_LEAF_PREFIX (leaf instances, e.g. u_leaf_) STA_CLOCK_PORT (clk) STA_GATE_FROM STA_GATE_TO (the ports of the
#   logic-gate chain, e.g. d and gate_q)
# 1. report_power with the SDC clock (2 transitions per period on every clock-network net; data inputs quiet)
#    -> STA_OUT.power
# 2. the tree, unconstrained: the SDC clock is replaced by a virtual one with clk as its input (delay 0), so both
#    clk edges start at t = 0 and the arrivals keep full precision; for every leaf and each clk edge one JSON path
#    report clk -> leaf/A -> leaf/Y -> port -> STA_OUT (rise first, then fall).
# 3. the logic-gate chain STA_GATE_FROM -> STA_GATE_TO (input delay 0 on the virtual clock): one JSON path report
#    per edge of the input -> STA_OUT.gates_rise, STA_OUT.gates_fall.
foreach l $::env(STA_LIBS) { read_liberty $l }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_TOP)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set out $::env(STA_OUT)
file delete -force $out
set_power_activity -input -activity 0
report_power -digits 6 > $out.power
set clk [get_ports $::env(STA_CLOCK_PORT)]
set period [get_property [get_clocks *] period]
delete_clock [all_clocks]
create_clock -name vclk -period $period
set_input_delay 0 -clock vclk $clk
set leaves {}
foreach c [get_cells $::env(STA_LEAF_PREFIX)*] { lappend leaves [get_full_name $c] }
set leaves [lsort -dictionary $leaves]
puts "STA_LEAVES [llength $leaves]"
foreach inst $leaves {
    set a [get_pins $inst/A]
    foreach edge {rise fall} {
        report_checks -unconstrained -${edge}_from $clk -through $a -format json -fields {capacitance slew} >> $out
    }
}
set from [get_ports $::env(STA_GATE_FROM)]
set_input_delay 0 -clock vclk $from
foreach edge {rise fall} {
    report_checks -unconstrained -${edge}_from $from -to [get_ports $::env(STA_GATE_TO)] -format json -fields {slew} > $out.gates_$edge
}
puts "STA_DONE"
