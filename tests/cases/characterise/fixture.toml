# Configuration with a fixture of its own
[[cell]]
name = "CML_BUF_X1"
ports = "A A_N X X_N VBN VDD VSS"
fixture = """

  xcase_bias case_iref VBN VDD VSS CML_BIAS
  icase_iref 0 case_iref 90u

"""
