# The cells section is a list

library:
  vdd_v: 1.2
  iref_ua: 100
  mirror_tt: 1.018

cells:
  - CML_BUF_X1
