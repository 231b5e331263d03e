* A divider whose output stops at 70 % of the swing: it crosses 50 % but never 80 %.
.subckt short_cell A VGND VNB VPB VPWR X
r1 A X 3k
r2 X VGND 7k
.ends short_cell
