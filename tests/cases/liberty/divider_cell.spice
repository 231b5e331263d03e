* A divider whose output stops at 40 % of the swing, so it never crosses 50 %.
.subckt divider_cell A VGND VNB VPB VPWR X
r1 A X 1k
r2 X VGND 1.5k
.ends divider_cell
