# ARDEF POST_PDN hook: put the double-height rows back, then fix every cell of ours under a stripe.
source [file join [file dirname [info script]] pdn_rows.tcl]
ardef_dbl_rows_restore
source [file join [file dirname [info script]] place_stripes.tcl]
ardef_place_under_stripes
