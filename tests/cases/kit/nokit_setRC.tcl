# correlateRC.py nokit
# cap units pf/um
set_layer_rc -layer m1 -capacitance 2.0e-04 -resistance 5.0e-04
set_layer_rc -layer m2 -capacitance 1.5e-04 -resistance 3.0e-04
set_layer_rc -layer m3 -capacitance 1.2e-04 -resistance 4.2e-05

set_layer_rc -via v1 -resistance 5.0E-3
set_wire_rc -signal -layer m1
