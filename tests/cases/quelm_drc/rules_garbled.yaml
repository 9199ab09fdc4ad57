# Case: rule file that is not YAML
cell_height: [7.56
site_width 0.48
rail_layer: Metal1
