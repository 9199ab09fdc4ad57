# Configuration case of the datasheet tests
#
# The corners and the [[spec]] rows of signoff/quelm.toml and its limits that
# the datasheets read, with a row bias_iref that binds bias.iref_mv. The
# latch's rows keep their limits, because its datasheet states each row that a
# figure does not meet.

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

# CML_DLAT, the rows and limits of the lock, whose values in the case
# values.csv come from a later signoff run than the buffer's
[[spec]]
name = "dlat_swing"
figure = "dlat.swing_mv"
min = 320
max = 480

[[spec]]
name = "dlat_swing_tt"
figure = "dlat.swing_mv"
min = 360
max = 440
corners = ["tt"]

[[spec]]
name = "dlat_tail"
figure = "dlat.tail_ua"
min = 80
max = 120

[[spec]]
name = "dlat_tail_tt"
figure = "dlat.tail_ua"
min = 90
max = 110
corners = ["tt"]

[[spec]]
name = "dlat_headroom"
figure = "dlat.headroom_mv"
min = 50

[[spec]]
name = "dlat_delay_tt"
figure = "dlat.delay_ps"
max = 70
corners = ["tt"]

[[spec]]
name = "dlat_delay_ss"
figure = "dlat.delay_ps"
max = 95
corners = ["ss"]

[[spec]]
name = "dlat_held_share"
figure = "dlat.held_share"
min = 0.80

[[spec]]
name = "dlat_toggle"
figure = "dlat.toggle_ghz"
min = 4.0

# CML_DFF, the rows and limits of the lock. No signoff run has measured the
# flip-flop yet, so its values in the case values.csv are written by hand.
# The delay at tt, the toggle rate at ss and the held share at ss miss their
# rows, so that the datasheet lists them.
[[spec]]
name = "dff_swing"
figure = "dff.swing_mv"
min = 320
max = 480

[[spec]]
name = "dff_swing_tt"
figure = "dff.swing_mv"
min = 360
max = 440
corners = ["tt"]

[[spec]]
name = "dff_tail"
figure = "dff.tail_ua"
min = 80
max = 120

[[spec]]
name = "dff_tail_tt"
figure = "dff.tail_ua"
min = 90
max = 110
corners = ["tt"]

[[spec]]
name = "dff_headroom"
figure = "dff.headroom_mv"
min = 50

[[spec]]
name = "dff_delay_tt"
figure = "dff.delay_ps"
max = 70
corners = ["tt"]

[[spec]]
name = "dff_delay_ss"
figure = "dff.delay_ps"
max = 95
corners = ["ss"]

[[spec]]
name = "dff_held_share"
figure = "dff.held_share"
min = 0.80

[[spec]]
name = "dff_toggle"
figure = "dff.toggle_ghz"
min = 4.0
