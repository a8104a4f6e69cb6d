* ardef_sc__noclk_1: generator case (tests/cases/block_gen/README.md), pins only
.subckt ardef_sc__noclk_1 D RESET_B SET_B VGND VNB VPB VPWR Q
.ends
