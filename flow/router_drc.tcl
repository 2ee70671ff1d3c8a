# The detailed router's rule check of the final layout
read_db $::env(FINAL_ODB)
drt::check_drc -output_file $::env(REPORT)
