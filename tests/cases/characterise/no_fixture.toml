# Configuration that gives CML_BUF_X1 no fixture
[[cell]]
name = "CML_BUF_X1"
ports = "A A_N X X_N VBN VDD VSS"
bias = {VBN = "open"}

[[cell]]
name = "CML_BIAS"
ports = "IREF VBN VDD VSS"
fixture = """
ifixture_iref 0 IREF 100u
"""
