* ardef_sc__unpaired_1: generator case (tests/cases/block_gen/README.md), pins only
.subckt ardef_sc__unpaired_1 CLK D0 D1 RESET_B SET_B VGND VNB VPB VPWR Q0
.ends
