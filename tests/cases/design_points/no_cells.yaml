# The cells section is missing

library:
  vdd_v: 1.2
  iref_ua: 100
  mirror_tt: 1.018

