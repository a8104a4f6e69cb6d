# ARDEF POST_PDN hook: put the double-height rows back after pdngen.
source [file join [file dirname [info script]] pdn_rows.tcl]
ardef_dbl_rows_restore
