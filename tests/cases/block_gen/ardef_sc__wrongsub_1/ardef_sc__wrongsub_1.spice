* ardef_sc__wrongsub_1: generator case (tests/cases/block_gen/README.md), pins only
.subckt ardef_sc__other_1 CLK D RESET_B SET_B VGND VNB VPB VPWR Q
.ends
