# Configuration whose fixture source has VDD as its second node
[[cell]]
name = "CML_BUF_X1"
ports = "A A_N X X_N VBN VDD VSS"
fixture = """
xfixture_bias fixture_iref VBN VDD VSS CML_BIAS
Ifixture_iref fixture_iref vdd -100u
"""
