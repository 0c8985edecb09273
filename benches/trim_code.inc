* The code is a level on vtrim_code, so a deck can alter it between analyses. The 0.01 keeps
* floor() off a bit's edge.
.param trim_code = 32
vtrim_code trim_code 0 {trim_code}
btrim5 trim5_drive 0 v = v(vdd) * (floor(v(trim_code)/32 + 0.01) - 2*floor(v(trim_code)/64 + 0.01))
btrim4 trim4_drive 0 v = v(vdd) * (floor(v(trim_code)/16 + 0.01) - 2*floor(v(trim_code)/32 + 0.01))
btrim3 trim3_drive 0 v = v(vdd) * (floor(v(trim_code)/8 + 0.01) - 2*floor(v(trim_code)/16 + 0.01))
btrim2 trim2_drive 0 v = v(vdd) * (floor(v(trim_code)/4 + 0.01) - 2*floor(v(trim_code)/8 + 0.01))
btrim1 trim1_drive 0 v = v(vdd) * (floor(v(trim_code)/2 + 0.01) - 2*floor(v(trim_code)/4 + 0.01))
btrim0 trim0_drive 0 v = v(vdd) * (floor(v(trim_code)/1 + 0.01) - 2*floor(v(trim_code)/2 + 0.01))
xtrim5_buffer trim5 trim5_drive vdd 0 sg13g2_buf_1
xtrim4_buffer trim4 trim4_drive vdd 0 sg13g2_buf_1
xtrim3_buffer trim3 trim3_drive vdd 0 sg13g2_buf_1
xtrim2_buffer trim2 trim2_drive vdd 0 sg13g2_buf_1
xtrim1_buffer trim1 trim1_drive vdd 0 sg13g2_buf_1
xtrim0_buffer trim0 trim0_drive vdd 0 sg13g2_buf_1
