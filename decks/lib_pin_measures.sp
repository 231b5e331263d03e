meas tran c{{index}}_rise_charge integ i(vin{{index}}) from={{start}} to={{fall_start}}
meas tran c{{index}}_fall_charge integ i(vin{{index}}) from={{fall_start}} to={{stop}}
