# Case: rule file without guard_ring_min_width
cell_height: 7.56
site_width: 0.48
rail_layer: Metal1
hold_drain_min_spacing: 2.00
bias_net: VBN
bias_layer: Metal2
