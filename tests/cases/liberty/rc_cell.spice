* A resistor into the load, for crossing and slew measures with a closed-form answer.
.subckt rc_cell A VGND VNB VPB VPWR X
r1 A X 1k
.ends rc_cell
