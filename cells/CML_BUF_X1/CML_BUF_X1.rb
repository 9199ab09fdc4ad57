# encoding: utf-8
# CML_BUF_X1 layout

load File.join(File.dirname(__FILE__), "..", "..", "layout", "quelm.rb")

sizes, output = Quelm.arguments
tail, pair, load = sizes.fetch("tail"), sizes.fetch("pair"), sizes.fetch("load")

# Floorplan
#
# Lower band, inside one ring: the input pair as two two-finger nmos turned
# so that their fingers run across, one above the other. From the bottom the
# strips are X_N TAIL X, gap, X TAIL X_N and the fingers A A_N, A_N A (ABBA),
# so that each output has two end strips and the same junction. Every finger
# reaches left to its own gate contact in one column. The tail stands on the
# right with strips TAIL VSS TAIL and so on, and the pair's TAIL strips run
# straight into its left strip. The tail's width sets the cell's width.
# Upper band: the two loads with four legs each, both heads at the bottom.
# Their facing heads need 0.40 um between the bodies (Sal.d), which makes the
# two loads with their pSD 5.84 um wide.
# Metal2 tracks: A 2, A_N 3, X_N 5, X 6, and VBN under the tail's right end.
# Tracks 4 and 7 stay empty, so that each output stripe has the same
# neighbours.
raise "CML_BUF_X1: the floorplan takes a pair of 2 fingers, not #{pair['ng']}" if pair.fetch("ng") != 2
raise "CML_BUF_X1: the floorplan takes loads with b = 3, not #{load['b']}" if load.fetch("b") != 3

# Size the cell on the tail, which stands right of the pair
strip_half = 0.08
track_x = ->(k) { Quelm::TRACK_OFFSET + k * Quelm::SITE }
pair_finger = pair["w"] / pair["ng"]
tail_left = track_x.call(3) + 0.30 + pair_finger + 0.30
tail_width = tail["ng"] * (tail["l"] + 0.38) + 0.34
sites = ((tail_left + tail_width + 0.33 + Quelm::RING + Quelm::RING_INSET) / Quelm::SITE).ceil
cell = Quelm::Cell.new("CML_BUF_X1", [sites, 13].max)
cell.rails

# Tracks
a_x = cell.track(2)
a_n_x = cell.track(3)
x_n_x = cell.track(5)
x_x = cell.track(6)

# Place the pair's two halves turned, Activ clear of the gate contacts by Cnt.e
pair_left = a_n_x + 0.30
lower = Quelm::Nmos.new(cell, pair_left, 0.85, pair["w"], pair["l"], 2, :r90)
upper = Quelm::Nmos.new(cell, pair_left, lower.top + 0.21, pair["w"], pair["l"], 2, :r90)
fingers = [lower.finger(0), lower.finger(1), upper.finger(0), upper.finger(1)].map { |bottom, top| (bottom + top) / 2 }
finger_spans = [lower.finger(0), lower.finger(1), upper.finger(0), upper.finger(1)]

# Place the tail right of the pair's finger ends, low enough over its VBN
# poly bar that the loads above the ring stay 0.21 um under the top edge
raise "CML_BUF_X1: the tail overlaps the pair" if tail_left < lower.right + 0.30 - 0.001
tail_bottom = Quelm::RING_BOTTOM + 0.18 + 0.145 + 0.33
tail_device = Quelm::Nmos.new(cell, tail_left, tail_bottom, tail["w"], tail["l"], tail["ng"])
tail_strips = [lower.strip(1), upper.strip(1)]
raise "CML_BUF_X1: a TAIL strip of the pair misses the tail" if tail_strips.any? { |y| y - strip_half < tail_device.bottom || y + strip_half > tail_device.top }

# Take VBN on the track under the tail nearest its last even strip, clear of
# the odd strips' ties to the ring
odd = (1..tail["ng"]).step(2).map { |i| tail_device.strip(i) }
last_even = tail_device.strip(tail["ng"] - tail["ng"] % 2)
clear = (0...cell.width.div(Quelm::SITE)).select do |k|
  x = cell.track(k)
  x > tail_device.strip(0) && odd.all? { |o| (x - o).abs >= 0.43 }
end
raise "CML_BUF_X1: no track under the tail clears its ties for VBN" if clear.empty?
vbn_track = clear.min_by { |k| (cell.track(k) - last_even).abs }
vbn_x = cell.track(vbn_track)

# Levels, um. The upper half or the TAIL loop over the tail sets the ring's top.
loop_bottom = tail_device.top + 0.20
loop_top = loop_bottom + 0.16
ring_top = [loop_top + 0.18, upper.top + 0.27].max + Quelm::RING
cell.ring_around(ring_top)

# Gate contacts, one per finger, all in the A_N column
finger_spans.each do |bottom, top|
  cell.box(:gatpoly, a_n_x, bottom, pair_left, top)
  cell.poly_contact(a_n_x, (bottom + top) / 2)
end

# Join A_N, the inner fingers, and bring it up on track 3
a_n_y = (fingers[1] + fingers[2]) / 2
cell.box(:metal1, a_n_x - strip_half, fingers[1], a_n_x + strip_half, fingers[2])
cell.via1(a_n_x, a_n_y)

# Take A, the outer fingers, left to track 2, where its stripe joins them.
# A Metal1 bar around the A_N column would couple the two inputs.
[0, 3].each do |i|
  cell.box(:metal1, a_x - 0.105, fingers[i] - strip_half, a_n_x, fingers[i] + strip_half)
  cell.via1(a_x, fingers[i])
end

# Run the TAIL strips of the pair into the tail's left strip
tail_strips.each do |y|
  cell.box(:metal1, lower.right - 0.01, y - strip_half, tail_device.strip(0) + strip_half, y + strip_half)
end

# Close the TAIL loop over the tail, its even strips
last = tail["ng"] - tail["ng"] % 2
(0..last).step(2).each do |i|
  x = tail_device.strip(i)
  cell.box(:metal1, x - strip_half, tail_device.top - 0.01, x + strip_half, loop_top)
end
cell.box(:metal1, tail_device.strip(0) - strip_half, loop_bottom, tail_device.strip(last) + strip_half, loop_top)

# Tie the tail's odd strips down to the ring
(1..tail["ng"]).step(2).each do |i|
  x = tail_device.strip(i)
  cell.box(:metal1, x - strip_half, Quelm::RING_BOTTOM - 0.01, x + strip_half, tail_device.bottom + 0.01)
end

# Gate VBN below the tail, one poly bar to a contact on its track
vbn_y = Quelm::RING_BOTTOM + 0.18 + 0.145
left, = tail_device.finger(0)
_, right = tail_device.finger(tail["ng"] - 1)
cell.box(:gatpoly, left, vbn_y - 0.15, [vbn_x + 0.15, right].max, tail_device.bottom - 0.15)
cell.poly_contact(vbn_x, vbn_y)
cell.via1(vbn_x, vbn_y)
cell.landing(vbn_x, vbn_y)

# Join the two inner X strips across the gap and take X up on track 6
x_y = (lower.strip(2) + upper.strip(0)) / 2
cell.box(:metal1, x_x - 0.145, lower.strip(2), x_x + 0.145, upper.strip(0))
cell.via1(x_x, x_y)

# Run the inner X strips on past the fingers' ends. X_N's outer strips see
# the ring, and this stub gives X the same extracted wiring capacitance.
[lower.strip(2), upper.strip(0)].each do |y|
  cell.box(:metal1, lower.right - 0.01, y - strip_half, tail_left + 0.07 - 0.18, y + strip_half)
end

# Take X_N up on track 5 from both outer strips
cell.via1(x_n_x, lower.strip(0), :r0)
cell.via1(x_n_x, upper.strip(2), :r0)

# Place the loads, heads 0.18 um of Metal1 space above the ring. A head
# reaches 0.45 um and the pSD 0.63 um below the PCell's origin. The two
# facing heads sit on tracks 5 and 7, 0.46 um apart.
load_y = ring_top + 0.63
parameters = { "w" => "#{load['w']}u", "l" => "#{load['l']}u", "b" => load["b"].to_s }
load_width = 4 * load["w"] + 3 * 0.18
load_gap = 0.46
load_n_x = x_n_x - load_width + load["w"] / 2
load_x = load_n_x + load_width + load_gap
r1 = cell.place("rppd", parameters, load_n_x, load_y)
cell.place("rppd", parameters, load_x, load_y)
body_right = cell.extent(r1, :gatpoly)[2]
psd_box = cell.extent(r1, :psd)
extblock_box = cell.extent(r1, :extblock)
salblock_top = cell.extent(r1, :salblock)[3]
head_bottom = load_y - 0.43
head_top = load_y - 0.13
head_width = load["w"] - 0.04

# Fill the gap between the loads with pSD, EXTBlock and SalBlock, which
# would leave notches under pSD.b, EXTB.b and Sal.b
gap_left = load_n_x + body_right + 0.16
gap_right = load_x - 0.16
cell.box(:psd, gap_left, load_y + psd_box[1], gap_right, load_y + psd_box[3])
cell.box(:extblock, gap_left, load_y + extblock_box[1], gap_right, load_y + extblock_box[3])
cell.box(:salblock, gap_left, load_y, gap_right, load_y + salblock_top)

# Run the outer SalBlock and EXTBlock out to the cell's edges, where they
# merge with the neighbour's. Left inside, two cells would leave a gap under
# the 0.42 um of Sal.b and the 0.31 um of EXTB.b.
cell.box(:salblock, 0, load_y, load_n_x - 0.19, load_y + salblock_top)
cell.box(:salblock, load_x + body_right + 0.19, load_y - 0.02, cell.width, load_y + salblock_top)
cell.box(:extblock, 0, load_y + extblock_box[1], load_n_x, load_y + extblock_box[3])
cell.box(:extblock, load_x + body_right, load_y + extblock_box[1], cell.width, load_y + extblock_box[3])

# Drop X_N straight onto the left load's right head, which sits on track 5
via_y = load_y - 0.30
cell.via1(x_n_x, via_y)

# Join X to the right load's left head, one track over
route_y = head_top + 0.18 + 0.145
cell.box(:metal1, x_x - 0.145, route_y - 0.145, load_x + 0.02 + head_width, route_y + 0.145)
cell.box(:metal1, load_x + 0.02, head_bottom, load_x + 0.02 + head_width, route_y + 0.145)
cell.via1(x_x, route_y)

# Tie the outer heads up to VDD over the load bodies
cell.box(:metal1, load_n_x + 0.02, head_bottom, load_n_x + 0.02 + head_width, Quelm::HEIGHT)
cell.box(:metal1, load_x + body_right - 0.02 - head_width, head_bottom - 0.02, load_x + body_right - 0.02, Quelm::HEIGHT)

# Pin stripes
# Pin stripes, the outputs' two drawn over the same span
cell.pin_stripe("A", 2)
cell.pin_stripe("A_N", 3)
cell.pin_stripe("X_N", 5, [route_y])
cell.pin_stripe("X", 6, [lower.strip(0)])
cell.pin_stripe("VBN", vbn_track)

cell.write(output)
