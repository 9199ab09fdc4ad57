# Library mirror_tt of 1.21, just past 1.2

library:
  vdd_v: 1.2
  iref_ua: 100
  mirror_tt: 1.21

cells:
  CML_BUF_X1: {tail_ua: 100, swing_mv: 400, load_ff: 10}
  CML_BUF_X4: {tail_ua: 400, swing_mv: 400, load_ff: 40}
  CML_AND2:   {tail_ua: 100, swing_mv: 400, load_ff: 10}
  CML_MUX2:   {tail_ua: 100, swing_mv: 400, load_ff: 10}
  CML_XOR2:   {tail_ua: 100, swing_mv: 400, load_ff: 10}
  CML_DLAT:   {tail_ua: 100, swing_mv: 400, load_ff: 10, mirror_tt: 0.978}
  CML_DFF:    {tail_ua: 100, swing_mv: 400, load_ff: 10, mirror_tt: 0.978}
  CML_BIAS:   {iref_ua: 100, vbn_cells: 10, filter_kohm: 4.0, cap_w_um: 4.0, cap_l_um: 2.0}
  CML_TAPRING: {}
