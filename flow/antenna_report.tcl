read_db $env(RESULTS_DIR)/6_final.odb

# The route step writes its report only when a net violates, so every net is listed here
check_antennas -verbose -report_file $env(REPORTS_DIR)/antenna_final.rpt
