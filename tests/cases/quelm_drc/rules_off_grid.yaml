# Case: rule file with a hold drain spacing off the 1 nm grid
cell_height: 7.56
site_width: 0.48
rail_layer: Metal1
guard_ring_min_width: 0.30
hold_drain_min_spacing: 2.0005
bias_net: VBN
bias_layer: Metal2
