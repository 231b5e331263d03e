*SPEF "IEEE 1481-1998"
// The line of line.spef without the nets of the inputs and outputs.
*DESIGN "bench"
*DATE ""
*VENDOR "udcapsurrogate"
*PROGRAM "tests/cases/sta"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 victim
*2 aggressor

*PORTS
vin I
ain I
vout O
aout O

*D_NET *1 20.418
*CONN
*I vd:Y O *D sky130_fd_sc_hd__inv_2
*I vr:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 vd:Y 5.0
2 *1:1 5.0
3 vr:A 5.0
4 *1:1 *2:1 5.418
*RES
1 vd:Y *1:1 100
2 *1:1 vr:A 100
*END

*D_NET *2 15.418
*CONN
*I ad:X O *D sky130_fd_sc_hd__buf_8
*I ar:A I *D sky130_fd_sc_hd__buf_8
*CAP
1 ad:X 5.0
2 *2:1 5.0
3 *2:1 *1:1 5.418
*RES
1 ad:X *2:1 100
2 *2:1 ar:A 100
*END

