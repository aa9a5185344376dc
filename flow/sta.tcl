# Sign-off timing of the routed decoder at one corner: OpenSTA with that corner's Liberty alone,
# the final netlist with its extracted SPEF, and the project's SDC (virtual clock, 5% derate).
# Environment: STA_LIB (Liberty), STA_RESULTS (the flow's results folder), STA_SDC.
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RESULTS)/6_final.v
link_design gain_decoder
read_spef $::env(STA_RESULTS)/6_final.spef
read_sdc $::env(STA_SDC)

# Every output must end, and every input start, a constrained path, for setup and for hold: no
# figure from an empty set.
set unchecked 0
foreach {dir end} {output -to input -from} {
  foreach port [get_ports -filter "direction == $dir"] {
    foreach kind {max min} {
      if {[llength [find_timing_paths $end $port -path_delay $kind]] == 0} {
        puts "error: no $kind path $end [get_name $port]"
        incr unchecked
      }
    }
  }
}
report_checks -path_delay max -format end -group_path_count 20
report_checks -path_delay min -format end -group_path_count 20
puts "unchecked_ports = $unchecked"
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
