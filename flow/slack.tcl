source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# WORST SLACK
foreach corner $::env(CORNERS) {
  puts [format "slack setup %s = %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "slack hold %s = %.4f" $corner [worst_slack -min -corner $corner]]
}

# CELLS
set count 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { ![$master isFiller] && [$master getType] ne "CORE_WELLTAP" } {
    incr count
  }
}
puts "cells = $count"
