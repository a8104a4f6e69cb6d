* ardef_sc__fake2_1: generator case (tests/cases/block_gen/README.md), pins only
.subckt ardef_sc__fake2_1 Q1 D1 VGND CLK Q0 VNB SET_B VPB D0 RESET_B VPWR
.ends
