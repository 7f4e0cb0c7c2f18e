# Antenna check of the routed pa_ctrl: openroad -exit -no_init flow/antenna.tcl
# Reads STA_RESULTS and ANTENNA_REPORT; flow/figures.py reads the log's ANT-0001 and ANT-0002.
read_db $::env(STA_RESULTS)/6_final.odb
check_antennas -report_file $::env(ANTENNA_REPORT)
