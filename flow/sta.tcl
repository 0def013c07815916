set corner $::env(STA_CORNER)
set lib $::env(STA_LIB)
read_liberty $lib
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
if {[file exists $::env(STA_SPEF)]} {
    read_spef $::env(STA_SPEF)
} else {
    puts "error: no parasitics at $::env(STA_SPEF)"
    exit 1
}
set_propagated_clock [all_clocks]
# worst_slack_cmd answers in seconds
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts "slack $corner setup [format %.4f $setup] hold [format %.4f $hold]"
