# encoding: utf-8
# CML_BUF_X1 layout

load File.join(File.dirname(__FILE__), "..", "..", "layout", "quelm.rb")

sizes, output = Quelm.arguments
tail, pair, load = sizes.fetch("tail"), sizes.fetch("pair"), sizes.fetch("load")

# Floorplan
#
# Lower band, inside one ring: the input pair as one four-finger nmos
# (strips TAIL X_N TAIL X TAIL, fingers A A A_N A_N) and the tail on its right.
# Upper band: the two folded rppd loads, bottom heads to the outputs.
# Metal2 tracks: A 1, A_N 2, X_N 4, X 5, VBN 12.
raise "CML_BUF_X1: the floorplan takes a pair of 2 fingers, not #{pair['ng']}" if pair.fetch("ng") != 2
raise "CML_BUF_X1: the floorplan takes a tail of 2 fingers, not #{tail['ng']}" if tail.fetch("ng") != 2
raise "CML_BUF_X1: the floorplan takes loads with b = 4, not #{load['b']}" if load.fetch("b") != 4

cell = Quelm::Cell.new("CML_BUF_X1", 16)
cell.rails

# Levels, um. The bus keeps 0.22 um (M1.e) from the ring's bottom side,
# which merges with the rail into Metal1 wider than 0.3 um.
bus_bottom = Quelm::RING_BOTTOM + 0.22
bus_top = bus_bottom + 0.16
device_bottom = bus_top + 0.18
ring_top = 3.85

# Place the input pair with its X_N strip on track 4
pair_x = cell.track(4) - 0.66
pair_device = Quelm::Nmos.new(cell, pair_x, device_bottom, 2 * pair["w"], pair["l"], 4)
raise "CML_BUF_X1: X_N strip is off track 4" if (pair_device.strip(1) - cell.track(4)).abs > 0.001

# Place the tail right of the pair
tail_x = pair_device.right + 0.30
tail_device = Quelm::Nmos.new(cell, tail_x, device_bottom, tail["w"], tail["l"], 2)

# Draw the ring around both
cell.ring(0, 0, cell.width, ring_top)

# Join the TAIL strips with a bus below the devices
strip_half = 0.08
[0, 2, 4].each { |i| x = pair_device.strip(i); cell.box(:metal1, x - strip_half, bus_bottom, x + strip_half, device_bottom) }
x = tail_device.strip(1)
cell.box(:metal1, x - strip_half, bus_bottom, x + strip_half, device_bottom)
cell.box(:metal1, pair_device.strip(0) - strip_half, bus_bottom, tail_device.strip(1) + strip_half, bus_top)

# Tie the tail sources to the ring, left one up and right one down
x = tail_device.strip(0)
cell.box(:metal1, x - strip_half, tail_device.top, x + strip_half, ring_top - Quelm::RING + 0.01)
x = tail_device.strip(2)
cell.box(:metal1, x - strip_half, Quelm::RING_BOTTOM - 0.01, x + strip_half, device_bottom)

# Gate A below the pair, fingers 0 and 1, contact on track 1
a_y = bus_bottom + 0.145
a_x = cell.track(1)
cell.poly_contact(a_x, a_y)
cell.via1(a_x, a_y)
cell.landing(a_x, a_y)
cell.box(:gatpoly, a_x, a_y - 0.135, pair_device.finger(1)[1], device_bottom - 0.16)

# Gate A_N above the pair, fingers 2 and 3 raised to a bar, contact on track 2
bar_bottom = pair_device.top + 0.18 + 0.18
bar_top = bar_bottom + 0.15
[2, 3].each { |i| left, right = pair_device.finger(i); cell.box(:gatpoly, left, pair_device.top, right, bar_top) }
a_n_x = cell.track(2)
cell.box(:gatpoly, a_n_x, bar_bottom, pair_device.finger(3)[1], bar_top)
cell.poly_contact(a_n_x, (bar_bottom + bar_top) / 2)
cell.via1(a_n_x, (bar_bottom + bar_top) / 2)
cell.landing(a_n_x, (bar_bottom + bar_top) / 2)

# Gate VBN above the tail, contact over the drain, line to track 12
vbn_y = tail_device.top + 0.325
left, = tail_device.finger(0)
_, right = tail_device.finger(1)
cell.box(:gatpoly, left, tail_device.top + 0.07, right, vbn_y - 0.105)
cell.poly_contact(tail_device.strip(1), vbn_y)
vbn_x = cell.track(12)
cell.box(:metal1, tail_device.strip(1), vbn_y - 0.105, vbn_x, vbn_y + 0.105)
cell.via1(vbn_x, vbn_y)

# Output X_N through a via on its strip
x_n_x = cell.track(4)
cell.via1(x_n_x, (pair_device.bottom + pair_device.top) / 2)

# Output X up from its strip and left to track 5
x_y = 3.09
x_x = cell.track(5)
x = pair_device.strip(3)
cell.box(:metal1, x - strip_half, pair_device.top, x + strip_half, x_y + 0.105)
cell.box(:metal1, x_x - 0.145, x_y - 0.105, x + strip_half, x_y + 0.105)
cell.via1(x_x, x_y)

# Place the loads, bottom heads at the left leg, 0.18 um of Metal1 space
# above the ring. A head reaches 0.43 um below the PCell's origin.
load_y = ring_top + 0.18 + 0.43
parameters = { "w" => "#{load['w']}u", "l" => "#{load['l']}u", "b" => load["b"].to_s }
load_n_x = 0.50
load_x = 4.05
r1 = cell.place("rppd", parameters, load_n_x, load_y)
cell.place("rppd", parameters, load_x, load_y)
head = cell.extent(r1, :metal1)
head_bottom = load_y - 0.43
head_top = load_y - 0.13

# Join the bottom heads to the output stripes
via_y = (head_bottom + head_top) / 2
cell.box(:metal1, load_n_x + 0.02, head_bottom, x_n_x + 0.145, head_top)
cell.via1(x_n_x, via_y)
cell.box(:metal1, x_x - 0.145, head_bottom, load_x + 0.48, head_top)
cell.via1(x_x, via_y)

# Tie the top heads to VDD
top_head_bottom = load_y + head[3] - 0.30
[load_n_x, load_x].each do |x0|
  cell.box(:metal1, x0 + head[2] - 0.46, top_head_bottom, x0 + head[2], Quelm::HEIGHT)
end

# Pin stripes
cell.pin_stripe("A", 1)
cell.pin_stripe("A_N", 2)
cell.pin_stripe("X_N", 4)
cell.pin_stripe("X", 5)
cell.pin_stripe("VBN", 12)

cell.write(output)
