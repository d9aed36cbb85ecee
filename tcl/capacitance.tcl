# The caller sets kit, written, verilog, top and load, with load in the kit's capacitive unit.
# OpenSTA takes its units from the first library read, so the kit's is read first.
read_liberty $kit
read_liberty $written
puts "tiskew: libraries read"

read_verilog $verilog
link_design $top
create_clock -name clk -period 1 [get_ports clk]
set_load $load [get_ports q]

# a clean report prints nothing, so the markers tell it from a report that never ran
puts "tiskew: report begins"
report_check_types -max_capacitance -violators -digits 6
puts "tiskew: report ends"
