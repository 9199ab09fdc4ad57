# Configuration case of the datasheet tests
#
# The corners and the [[spec]] rows of signoff/quelm.toml and its limits that
# the datasheets read, with a row bias_iref that binds bias.iref_mv.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "buf_x1_swing"
figure = "buf_x1.swing_mv"

[[spec]]
name = "buf_x1_swing_tt"
figure = "buf_x1.swing_mv"

[[spec]]
name = "buf_x1_tail"
figure = "buf_x1.tail_ua"

[[spec]]
name = "buf_x1_tail_tt"
figure = "buf_x1.tail_ua"

[[spec]]
name = "buf_x1_headroom"
figure = "buf_x1.headroom_mv"

[[spec]]
name = "buf_x1_delay_tt"
figure = "buf_x1.delay_ps"

[[spec]]
name = "buf_x1_delay_ss"
figure = "buf_x1.delay_ps"

[[spec]]
name = "buf_x1_toggle"
figure = "buf_x1.toggle_ghz"

[[spec]]
name = "bias_mirror"
figure = "bias.iout_ua"

[[spec]]
name = "bias_iref"
figure = "bias.iref_mv"
