read_db $::env(FINAL_ODB)
write_cdl -masters $::env(CDL_FILE) $::env(FINAL_CDL)
