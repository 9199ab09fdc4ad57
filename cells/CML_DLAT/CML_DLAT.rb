# encoding: utf-8
# CML_DLAT layout

load File.join(File.dirname(__FILE__), "..", "..", "layout", "quelm.rb")
load File.join(File.dirname(__FILE__), "..", "..", "layout", "latch_core.rb")

sizes, output = Quelm.arguments
name = sizes.fetch("name", "CML_DLAT")

# Floorplan
#
# One latch core (layout/latch_core.rb) fills the cell, its ring's sides
# kept off the cell's edges, every net but the core's inner ones a pin.
side_inset = Quelm::LatchCore::SIDE_INSET
core = Quelm::LatchCore.new(name, sizes, side_inset)
sites = ((core.right + side_inset) / Quelm::SITE).ceil
cell = Quelm::Cell.new(name, sites)
cell.rails

# Keep the released cell's loads 0.21 um below the top edge, where a flipped
# row's SalBlock needs 0.42 um (Sal.b). A study variant is never abutted and
# may run them up to the edge.
limit = name == "CML_DLAT" ? 7.35 : Quelm::HEIGHT

# Draw the core with every net a pin
nets = %w[D D_N GATE GATE_N Q Q_N VBN].to_h { |net| [net, net] }
core.draw(cell, cell.width - side_inset, nets, nets.keys, limit)

cell.write(output)
