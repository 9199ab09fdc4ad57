# Configuration whose fixture draws the 100 uA reference from VDD
[[cell]]
name = "CML_BUF_X1"
ports = "A A_N X X_N VBN VDD VSS"
fixture = """
xfixture_bias fixture_iref VBN VDD VSS CML_BIAS
ifixture_iref VDD fixture_iref 100u
"""
