meas tran {{tag}}_n10 WHEN v({{tag}}_net)=$&level_lo CROSS=1
meas tran {{tag}}_n20 WHEN v({{tag}}_net)=$&level_20 CROSS=1
meas tran {{tag}}_n50 WHEN v({{tag}}_net)=$&level_mid CROSS=1
meas tran {{tag}}_n80 WHEN v({{tag}}_net)=$&level_80 CROSS=1
meas tran {{tag}}_n90 WHEN v({{tag}}_net)=$&level_hi CROSS=1
