# INPUTS FROM etalon-drift extract
set cell $::env(ETALON_CELL)
set setup $::env(ETALON_SETUP)
set report $::env(ETALON_REPORT)

lvs "$::env(ETALON_LAYOUT) $cell" "$::env(ETALON_SCHEMATIC) $cell" $setup $report
