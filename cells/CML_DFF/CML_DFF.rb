# encoding: utf-8
# CML_DFF layout

load File.join(File.dirname(__FILE__), "..", "..", "layout", "quelm.rb")
load File.join(File.dirname(__FILE__), "..", "..", "layout", "latch_core.rb")

sizes, output = Quelm.arguments
name = sizes.fetch("name", "CML_DFF")

# Floorplan
#
# Two latch cores (layout/latch_core.rb), each in its own ring. The master on
# the left is transparent while CLK = 0, so its clock pair takes CLK_N on its
# track gate. The slave is drawn as a part and placed mirrored on the right,
# so that the two tails stand on either side of the side that the rings share.
#
# VBN must take one Metal2 track, and no Metal1 may cross a ring, so the shared
# side steps. Below a jog it stands right of VBN's track, which puts the track
# in the master's ring, where the master's tail takes VBN from below. Above
# the jog it stands left of the track, which puts the track in the slave's
# ring, where the slave's tail, turned over, takes VBN from above.
#
# The master's outputs M and M_N reach the slave's track pair, and CLK and
# CLK_N the slave's clock pair, on four Metal3 straps across the cores, so
# that no Metal2 crosses a pin track. Pins: D and D_N on the master's track
# gates, CLK and CLK_N on its clock gates, Q and Q_N on the slave's outputs.
side_inset = Quelm::LatchCore::SIDE_INSET
master = Quelm::LatchCore.new(name, sizes, side_inset)
slave = Quelm::LatchCore.new(name, sizes, side_inset)
ring = Quelm::RING
pad = 0.165
space = 0.18

# Place the shared side, its upper part on the master's ring and its lower part
# right of VBN's track, with the cell on the grid of sites
upper = master.right - ring
sites = ((upper + ring + 2 * (pad + space) + slave.right) / Quelm::SITE).ceil
cell = Quelm::Cell.new(name, sites)
cell.rails
width = cell.width
lower = width - slave.right
vbn_track = ((lower - space - pad - Quelm::TRACK_OFFSET) / Quelm::SITE).floor
vbn_x = cell.track(vbn_track)
raise "#{name}: VBN's track at #{vbn_x} um meets the shared side's upper part" if vbn_x - pad - space < upper + ring

# Keep the released cell's loads 0.21 um below the top edge, where a flipped
# row's SalBlock needs 0.42 um (Sal.b). A study variant is never abutted and
# may run them up to the edge.
limit = name == "CML_DFF" ? 7.35 : Quelm::HEIGHT

# Levels of the Metal3 straps, the pairs' two beside each other
strap = { "M" => 2.0, "M_N" => 2.5, "CLK" => 3.3, "CLK_N" => 3.8 }

# Draw the master with D, D_N and the clock pins, its outputs inner nets
master_nets = { "D" => "D", "D_N" => "D_N", "GATE" => "CLK_N", "GATE_N" => "CLK", "Q" => "M", "Q_N" => "M_N", "VBN" => "VBN" }
master_reach = { "Q" => [strap["M"]], "Q_N" => [strap["M_N"]], "GATE" => [strap["CLK_N"]], "GATE_N" => [strap["CLK"]] }
master.draw(cell, master.right, master_nets, %w[D D_N GATE GATE_N], limit, reach: master_reach, vbn: [:below, vbn_x])

# Draw the slave as a part with Q and Q_N pins, its tail turned over, and
# place it mirrored
part = Quelm::Cell.new("#{name}_SLAVE", sites, parent: cell)
slave_nets = { "D" => "M", "D_N" => "M_N", "GATE" => "CLK", "GATE_N" => "CLK_N", "Q" => "Q", "Q_N" => "Q_N", "VBN" => "VBN" }
slave_reach = { "D" => [strap["M"]], "D_N" => [strap["M_N"]], "GATE" => [strap["CLK"]], "GATE_N" => [strap["CLK_N"]] }
slave.draw(part, slave.right, slave_nets, %w[Q Q_N], limit, reach: slave_reach, vbn: [:above, width - vbn_x])
mirror = RBA::Trans.new(RBA::Trans::M90, cell.dbu(width), 0)
cell.top.insert(RBA::CellInstArray.new(part.top.cell_index, mirror))

# Flatten without pruning, which keeps the PCell variants for the vias below,
# and drop the part
cell.top.flatten(false)
cell.layout.delete_cell(part.top.cell_index)

# Join each strap's two Metal2 tracks on Metal3. A slave track k lies on the
# cell's track sites - 1 - k once mirrored.
mirrored = ->(k) { sites - 1 - k }
ends = {
  "M" => [master.tracks["Q"], mirrored.call(slave.tracks["D"])],
  "M_N" => [master.tracks["Q_N"], mirrored.call(slave.tracks["D_N"])],
  "CLK" => [master.tracks["GATE_N"], mirrored.call(slave.tracks["GATE"])],
  "CLK_N" => [master.tracks["GATE"], mirrored.call(slave.tracks["GATE_N"])],
}
ends.each do |net, (first, second)|
  y = strap.fetch(net)
  from, to = [cell.track(first), cell.track(second)].minmax
  cell.via2(from, y)
  cell.via2(to, y)
  cell.box(:metal3, from - 0.145, y - 0.1, to + 0.145, y + 0.1)
end

# Step the shared side. Each ring has a full side, the master's at upper and
# the slave's at lower. Cut the master's below the jog and the slave's above
# it, and close both rings with the jog and the top and bottom between them.
_, below = master.vbn_contact
_, above = slave.vbn_contact
jog = below + pad + space
boundary = ->(layer) { RBA::Region.new(cell.top.shapes(cell.layout.layer(*Quelm::LAYERS.fetch(layer)))) }
top_side = boundary.call(:activ).bbox.top * cell.layout.dbu
raise "#{name}: the jog at #{format('%.3f', jog)} um meets the slave's VBN contact" if jog + ring + pad + space > above
box = ->(l, b, r, t) { RBA::Region.new(RBA::Box.new(cell.dbu(l), cell.dbu(b), cell.dbu(r), cell.dbu(t))) }
ring_layers = { activ: 0.0, metal1: 0.0, psd: Quelm::PSD_ACTIV }
ring_layers.each do |layer, grow|
  shapes = cell.top.shapes(cell.layout.layer(*Quelm::LAYERS.fetch(layer)))
  region = RBA::Region.new(shapes)

  # Cut the master's side below the jog and the slave's above it
  region -= box.call(upper - grow, Quelm::RING_BOTTOM + grow, upper + ring + grow, jog - grow)
  region -= box.call(lower - grow, jog + ring + grow, lower + ring + grow, top_side - ring - grow)

  # Add the jog, and the top and bottom sides between the two parts
  region += box.call(upper - grow, jog - grow, lower + ring + grow, jog + ring + grow)
  region += box.call(upper - grow, top_side - ring - grow, lower + ring + grow, top_side + grow)
  region += box.call(upper - grow, Quelm::RING_INSET - grow, lower + ring + grow, Quelm::RING_BOTTOM + grow)
  shapes.clear
  shapes.insert(region.merged)
end

# Thin out the rings' top and bottom contact rows where the two rows meet,
# keeping the kit's 0.18 um between contacts (Cnt.b)
cont = cell.top.shapes(cell.layout.layer(*Quelm::LAYERS.fetch(:cont)))
window = RBA::Box.new(cell.dbu(upper - 0.6), 0, cell.dbu(lower + ring + 0.6), cell.dbu(Quelm::HEIGHT))
near = cont.each.select { |shape| window.contains?(shape.bbox.center) && shape.bbox.width == cell.dbu(Quelm::CONT) }
near.group_by { |shape| shape.bbox.center.y }.each_value do |row|
  kept = nil
  row.sort_by { |shape| shape.bbox.center.x }.each do |shape|
    if kept && shape.bbox.left - kept.bbox.right < cell.dbu(0.18)
      cont.erase(shape)
    else
      kept = shape
    end
  end
end

# Take VBN on its one track from the master's contact up to the slave's
cell.pin_stripe("VBN", vbn_track, [above])

puts format("%s: shared side at %.2f above the jog at %.2f um and %.2f below, VBN on track %d", name, upper, jog, lower, vbn_track)
cell.write(output)
