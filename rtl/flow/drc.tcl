# detailed-route DRC of the final layout: ODB, RPT from env
read_db $::env(ODB)
drt::check_drc -output_file $::env(RPT)
puts "drc_markers [[[ord::get_db_block] findMarkerCategory DRC] getMarkerCount]"
