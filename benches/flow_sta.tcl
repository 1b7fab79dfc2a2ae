# Counter timing at one Liberty corner

# Load the routed counter at this corner
foreach library $::env(KIMRO_LIBERTY) {
  read_liberty $library
}
set_cmd_units -time ns -capacitance pF
read_verilog $::env(KIMRO_NETLIST)
link_design kimro_counter

# Read the constraints on the built tree, then the extracted parasitics
set ::clock_tree_built 1
read_sdc $::env(KIMRO_SDC)
read_spef $::env(KIMRO_SPEF)

# Count drivers of a net that the SPEF missed
# The tree's dummy loads (clkload*) drive no net and are left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> pin_name]} continue
  if {[[get_pins $pin_name] net] ne "NULL"} {
    puts "unannotated driver $pin_name"
    incr unannotated
  }
}

# Keep the worst paths beside the figures
report_checks -path_delay max -group_path_count 3 -digits 3 > $::env(KIMRO_PATHS)
report_checks -path_delay min -group_path_count 3 -digits 3 >> $::env(KIMRO_PATHS)
check_setup -verbose >> $::env(KIMRO_PATHS)

# Print the figures
puts "corner = $::env(KIMRO_CORNER)"
puts "unannotated = $unannotated"
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
