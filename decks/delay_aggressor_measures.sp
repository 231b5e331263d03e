meas tran {{tag}}_a10 WHEN v({{tag}}_amid)=$&level_lo CROSS=1
meas tran {{tag}}_a90 WHEN v({{tag}}_amid)=$&level_hi CROSS=1
meas tran {{tag}}_amt50 WHEN v({{tag}}_amid)=$&level_mid CROSS=1
