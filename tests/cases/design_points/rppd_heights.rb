# encoding: utf-8
# rppd heights of the kit's PCell

# Print w, l, b and the SalBlock top above the origin for each case
layout = RBA::Layout.new
layout.dbu = 0.001
layout.technology_name = "sg13g2"
[[0.5, 0.675, 5], [0.5, 0.74, 9], [0.5, 0.5, 21], [0.53, 1.24, 1], [0.66, 0.565, 3], [0.97, 0.78, 1], [1.2, 0.545, 1], [1.0, 0.6, 29]].each do |w, l, b|
  cell = layout.create_cell("rppd", "SG13_dev", { "w" => "#{w}u", "l" => "#{l}u", "b" => b.to_s })
  raise "no rppd PCell, set KLAYOUT_PATH to the kit's klayout folder" if cell.nil?
  top = RBA::Region.new(cell.begin_shapes_rec(layout.layer(28, 0))).bbox.top * layout.dbu
  puts format("rppd %.3f %.3f %d %.4f", w, l, b, top)
end
