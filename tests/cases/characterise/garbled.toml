# Configuration whose cell table is not closed
[[cell]
name = "CML_BUF_X1"
fixture = """
xfixture_bias fixture_iref VBN VDD VSS CML_BIAS
ifixture_iref 0 fixture_iref 100u
"""
