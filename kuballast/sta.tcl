# Static timing of a routed block at one corner, run by kuballast.sta
#
# Reads its inputs from the environment:
#   KUIO_STA_LIBERTY  Liberty files, kit first, separated by spaces
#   KUIO_STA_NETLIST  routed Verilog netlist
#   KUIO_STA_DESIGN   top module
#   KUIO_STA_SPEF     parasitics of the routed netlist
#   KUIO_STA_SDC      constraints
#   KUIO_STA_REPORT   file for the full path reports
#
# Prints one line "kuio_sta: hold|setup SLACK_NS ENDPOINT" for the worst path
# of each path group, and "kuio_sta: hold|setup none" when no path is timed.

foreach liberty $::env(KUIO_STA_LIBERTY) {
    read_liberty $liberty
}
read_verilog $::env(KUIO_STA_NETLIST)
link_design $::env(KUIO_STA_DESIGN)
read_spef $::env(KUIO_STA_SPEF)
read_sdc $::env(KUIO_STA_SDC)

# give every time in ns, whatever the first Liberty file uses
set_cmd_units -time ns

# every driver must have its parasitics, and every register a single clock
report_parasitic_annotation
check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks

# keep the endpoints that the constraints leave untimed, such as false
# paths, and the full reports of the worst paths
sta::redirect_file_begin $::env(KUIO_STA_REPORT)
check_setup -verbose -unconstrained_endpoints
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3
sta::redirect_file_end

foreach {kind delay} {hold min setup max} {
    set paths [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
    if {[llength $paths] == 0} {
        puts "kuio_sta: $kind none"
    }
    foreach path $paths {
        puts "kuio_sta: $kind [get_property $path slack] [get_full_name [get_property $path endpoint]]"
    }
}
