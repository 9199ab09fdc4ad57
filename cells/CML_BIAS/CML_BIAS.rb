# encoding: utf-8
# CML_BIAS layout

load File.join(File.dirname(__FILE__), "..", "..", "layout", "quelm.rb")

sizes, output = Quelm.arguments
diode, filter, cap = sizes.fetch("diode"), sizes.fetch("filter"), sizes.fetch("cap")

# Floorplan
#
# Lower band, inside one ring: the diode on the left, strips VSS IREF VSS and
# so on, its drains joined to its gate contact over the last strip, and the
# MOS capacitor on the right with all strips on VSS. Upper band: the folded
# rppd filter from IREF (bottom head) to VBN (top head). VBN's track is five
# right of IREF's, as the filter's heads lie. VDD only passes through on its
# rail.
raise "CML_BIAS: the floorplan takes a diode of an odd finger count, not #{diode['ng']}" if diode.fetch("ng").even?
raise "CML_BIAS: the floorplan takes a capacitor of 1 finger, not #{cap['ng']}" if cap.fetch("ng") != 1
raise "CML_BIAS: the floorplan takes a filter with b = 4, not #{filter['b']}" if filter.fetch("b") != 4

# Tracks, IREF over the diode's last strip
strip_half = 0.08
diode_pitch = diode["l"] + 0.38
diode_span = diode["ng"] * diode_pitch
iref_track = ((Quelm::RING_BOTTOM + 0.30 + 0.15 + diode_span - Quelm::TRACK_OFFSET) / Quelm::SITE).ceil
vbn_track = iref_track + 5
cap_right = Quelm::TRACK_OFFSET + vbn_track * Quelm::SITE + cap["l"] / 2 + 0.34
cell = Quelm::Cell.new("CML_BIAS", ((cap_right + 0.30 + Quelm::RING + Quelm::RING_INSET) / Quelm::SITE).ceil)
cell.rails

# Levels, um. The diode's drains join on a bar just above it and its gate
# contact sits beside it, so that the ring's top stays low enough for the
# filter under the VDD rail. The capacitor's gate contact sits above it.
device_bottom = 0.74
drain_bar = device_bottom + diode["w"] / diode["ng"] + 0.18
cap_gate_y = device_bottom + cap["w"] + 0.325
ring_top = [drain_bar + 0.16, cap_gate_y + 0.145].max + 0.18 + Quelm::RING

# Place the diode with its last strip, a drain, on IREF's track
iref_x = cell.track(iref_track)
diode_x = iref_x - 0.15 - diode_span
diode_device = Quelm::Nmos.new(cell, diode_x, device_bottom, diode["w"], diode["l"], diode["ng"])
raise "CML_BIAS: diode drain is off IREF's track" if (diode_device.strip(diode["ng"]) - iref_x).abs > 0.001

# Place the capacitor with its gate centred on VBN's track
vbn_x = cell.track(vbn_track)
cap_device = Quelm::Nmos.new(cell, vbn_x - 0.34 - cap["l"] / 2, device_bottom, cap["w"], cap["l"], 1)
left, right = cap_device.finger(0)
raise "CML_BIAS: capacitor gate is off VBN's track" if ((left + right) / 2 - vbn_x).abs > 0.001

cell.ring_around(ring_top)

# Tie every source and the capacitor's strips down to the ring
sources = (0...diode["ng"]).step(2).map { |i| diode_device.strip(i) }
(sources + [cap_device.strip(0), cap_device.strip(1)]).each do |x|
  cell.box(:metal1, x - strip_half, Quelm::RING_BOTTOM - 0.01, x + strip_half, device_bottom)
end

# Join the diode's gates on a poly bar above it, run out to a contact
# beside its last strip, clear of the Activ by Cnt.e
left, = diode_device.finger(0)
contact_x = diode_device.right + 0.24
contact_y = diode_device.top - 0.25
cell.box(:gatpoly, left, diode_device.top + 0.07, contact_x + 0.15, diode_device.top + 0.25)
cell.box(:gatpoly, contact_x - 0.15, contact_y, contact_x + 0.15, diode_device.top + 0.25)
cell.poly_contact(contact_x, contact_y)
cell.box(:metal1, iref_x - strip_half, contact_y - strip_half, contact_x, contact_y + strip_half)

# Take every drain up to a bar above the diode, and IREF's via on the last
# drain strip, where its pad stays clear of the ring
drains = (1..diode["ng"]).step(2).map { |i| diode_device.strip(i) }
drains.each { |x| cell.box(:metal1, x - strip_half, diode_device.top - 0.01, x + strip_half, drain_bar + 0.16) }
cell.box(:metal1, drains.first - strip_half, drain_bar, iref_x + strip_half, drain_bar + 0.16)
cell.via1(iref_x, (diode_device.bottom + diode_device.top) / 2)

# Contact the capacitor's gate above it
cell.poly_contact(vbn_x, cap_gate_y)
cell.via1(vbn_x, cap_gate_y)
cell.landing(vbn_x, cap_gate_y)

# Place the filter, bottom head at the left leg
filter_y = ring_top + 0.18 + 0.43
filter_x = vbn_x - 2.97
parameters = { "w" => "#{filter['w']}u", "l" => "#{filter['l']}u", "b" => filter["b"].to_s }
resistor = cell.place("rppd", parameters, filter_x, filter_y)
head = cell.extent(resistor, :metal1)

# Join the bottom head to IREF
head_bottom = filter_y - 0.43
head_top = filter_y - 0.13
cell.box(:metal1, filter_x + 0.02, head_bottom, iref_x + 0.145, head_top)
cell.via1(iref_x, (head_bottom + head_top) / 2)

# Join the top head to VBN
top_head_x = filter_x + head[2] - 0.23
top_head_y = filter_y + head[3] - 0.15
raise "CML_BIAS: the filter's top head misses VBN's track" if (top_head_x - vbn_x).abs > 0.23 - 0.145
cell.via1(vbn_x, top_head_y, :r0)

# Pin stripes
cell.pin_stripe("IREF", iref_track)
cell.pin_stripe("VBN", vbn_track)

cell.write(output)
