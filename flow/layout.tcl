# MUDIF sequencer layout checks

read_db $::env(MUDIF_ODB)

# Check the final layout, fill cells included
drt::check_drc -output_file $::env(MUDIF_DRC_REPORT)
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category == "NULL"} {
    error "check_drc left no DRC marker category"
}
set markers [$category getMarkerCount]

# Check antennas
set antennas [check_antennas -report_file $::env(MUDIF_ANTENNA_REPORT)]

# Print the figures
puts "drc_markers = $markers"
puts "antenna_violations = $antennas"
