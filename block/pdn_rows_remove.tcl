# ARDEF PRE_PDN hook: take the double-height rows out before pdngen.
source [file join [file dirname [info script]] pdn_rows.tcl]
ardef_dbl_rows_remove
