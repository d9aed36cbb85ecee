# Times every capture D of a register design, once for each data edge and check.
# The caller sets liberty, verilog, top, sdc, clock_port, clock_slew, period, output_load,
# endpoints and out, in library units.

read_liberty $liberty
read_verilog $verilog
link_design $top

create_clock -name clk -period $period [get_ports $clock_port]
# OpenSTA looks up an ideal clock's clock-to-output and constraint arcs at the clock's own
# transition and ignores set_input_transition on the clock port, which alone missed by up to
# 34 % at a 400 ps clock slew, so the slew is given to the clock itself.
set_clock_transition $clock_slew [get_clocks clk]
set_load $output_load [all_outputs]
if {$sdc ne ""} {
    source $sdc
}

foreach endpoint $endpoints {
    set name [string map {/ .} $endpoint]
    foreach delay {max min} {
        report_checks -path_delay $delay -rise_to [get_pins $endpoint] -format json > $out/$name.$delay.rise.json
        report_checks -path_delay $delay -fall_to [get_pins $endpoint] -format json > $out/$name.$delay.fall.json
    }
}
