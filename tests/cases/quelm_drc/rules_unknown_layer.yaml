# Case: rule file with a bias layer that the kit does not have
cell_height: 7.56
site_width: 0.48
rail_layer: Metal1
guard_ring_min_width: 0.30
hold_drain_min_spacing: 2.00
bias_net: VBN
bias_layer: Metal9
