# Quelm rule deck

require 'logger'
require 'yaml'

# Log to stdout, unbuffered
$stdout.sync = true
logger = Logger.new($stdout)
logger.formatter = proc { |_severity, _time, _program, message| "quelm.drc: #{message}\n" }

#================================================
#----------------- RULE FILE --------------------
#================================================

# Values of the rule file and their kinds
QUELM_VALUES = {
  'cell_height' => :length,
  'site_width' => :length,
  'rail_layer' => :metal,
  'guard_ring_min_width' => :length,
  'hold_drain_min_spacing' => :length,
  'bias_net' => :net,
  'bias_layer' => :metal,
}.freeze

# Kit layers, layer and datatype
KIT_LAYERS = {
  activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], psd: [14, 0], nwell: [31, 0], polyres: [128, 0],
  boundary: [189, 4],
}.freeze

# Kit metal stack, drawing layer and the via above
METALS = {
  'Metal1' => [8, 19], 'Metal2' => [10, 29], 'Metal3' => [30, 49], 'Metal4' => [50, 66], 'Metal5' => [67, nil],
}.freeze
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# Template names that the rule file does not hold
PIN_LAYER = 'Metal2'
GROUND_NET = 'VSS'
SUPPLY_NET = 'VDD'
COMPLEMENT = '_N'

# Read and check the rule file. Every value must be there with its kind, and
# nothing else may be, so that a misspelt key fails instead of being ignored.
def read_quelm_rules(path)
  raise 'Quelm deck: give the rule file with -rd rules=FILE' if path.nil? || path.empty?

  begin
    text = File.read(path)
  rescue SystemCallError => e
    raise "Quelm deck: cannot read the rule file #{path}: #{e.message}"
  end
  begin
    values = YAML.safe_load(text)
  rescue Psych::Exception => e
    raise "Quelm deck: the rule file #{path} is not YAML: #{e.message}"
  end
  raise "Quelm deck: the rule file #{path} holds no mapping of values" unless values.is_a?(Hash)

  # Refuse a value given twice, which YAML would resolve to the last one
  keys = Psych.parse(text).root.children.each_slice(2).map { |key, _| key.value }
  twice = keys.select { |key| keys.count(key) > 1 }.uniq
  raise "Quelm deck: the rule file #{path} gives #{twice.join(', ')} more than once" unless twice.empty?

  unknown = values.keys - QUELM_VALUES.keys
  raise "Quelm deck: the rule file #{path} has unknown values: #{unknown.join(', ')}" unless unknown.empty?

  QUELM_VALUES.each do |key, kind|
    raise "Quelm deck: the rule file #{path} is missing the value #{key}" unless values.key?(key)

    value = values[key]
    good = case kind
           when :length then value.is_a?(Numeric) && value.finite? && value.positive?
           when :metal then METALS.key?(value)
           when :net then value.is_a?(String) && value.match?(/\A[A-Za-z][A-Za-z0-9_]*\z/)
           end
    next if good

    expected = { length: 'a positive length in um', metal: "one of #{METALS.keys.join(', ')}", net: 'a net name' }[kind]
    raise "Quelm deck: the rule file #{path} gives #{key} = #{value.inspect}, expected #{expected}"
  end
  values
end

quelm_rules = read_quelm_rules($rules)
logger.info("Rule file #{$rules}")
QUELM_VALUES.each_key { |key| logger.info("  #{key} = #{quelm_rules[key]}") }

#================================================
#----------------- FILE SETUP -------------------
#================================================

raise 'Quelm deck: give the layout with -rd input=GDS' if $input.nil? || $input.empty?
raise "Quelm deck: no layout #{$input}" unless File.file?($input)

logger.info("Starting the Quelm rule deck on #{$input}")
source($input)

# Give KLayout an absolute report path. It resolves a relative one against the
# layout's folder, and a report it cannot write does not change the exit code.
report_path = File.expand_path($report || $input.sub(/\.gds$/i, '') + '_quelm.lyrdb')
raise "Quelm deck: no folder for the report #{report_path}" unless File.directory?(File.dirname(report_path))
raise "Quelm deck: cannot write the report #{report_path}" unless File.writable?(File.dirname(report_path))

report('Quelm rule deck', report_path)
logger.info("Report at #{report_path}")

# Judge each cell flat, the cells are small
flat

# Convert a length in um to database units, refusing one off the grid
layout_dbu = source.layout.dbu
to_dbu = lambda do |key|
  value = quelm_rules[key] / layout_dbu
  raise "Quelm deck: #{key} = #{quelm_rules[key]} um is off the #{layout_dbu} um grid" if (value - value.round).abs > 1e-6

  value.round
end

# Check every length of the rule file against the grid
QUELM_VALUES.each { |key, kind| to_dbu.call(key) if kind == :length }

#================================================
#------------- LAYERS DEFINITIONS ---------------
#================================================

logger.info('Read in polygons from layers.')
drawn = {}
KIT_LAYERS.each { |key, (layer, datatype)| drawn[key] = polygons(layer, datatype).data }
texts = {}
METALS.each do |name, (layer, via)|
  drawn[name] = polygons(layer, 0).data
  drawn["#{name}.pin"] = polygons(layer, PIN_DATATYPE).data
  drawn["#{name}.via"] = polygons(via, 0).data if via
  texts[name] = labels(layer, TEXT_DATATYPE).data.each.map { |t| [t.string, RBA::Point.new(t.x, t.y)] }
end
drawn.each { |key, region| logger.info("#{key} has #{region.count} polygons") }

#================================================
# -------------------- UTILS --------------------
#================================================

# One cell of the layout, the shapes inside its boundary widened by a margin
class QuelmCell
  attr_reader :name, :boundary, :box, :window, :dbu

  def initialize(name, boundary, margin, drawn, texts, dbu)
    @name = name
    @boundary = boundary
    @box = boundary.bbox
    @window = @box.enlarged(margin, margin)
    @drawn = drawn
    @all_texts = texts
    @dbu = dbu
    @layers = {}
    @rails = {}
  end

  # Shapes of one layer inside the window, merged
  def layer(key)
    @layers[key] ||= (@drawn.fetch(key) & RBA::Region.new(@window)).merged
  end

  # Texts of one metal inside the window, as name and point
  def texts(metal)
    @all_texts.fetch(metal).select { |_, point| @window.contains?(point) }
  end

  # Polygons of a layer that hold one of the points
  def holding(key, points)
    RBA::Region.new(layer(key).each.select { |polygon| points.any? { |point| polygon.inside?(point) } })
  end

  # Cell-local position of a marker in um
  def where(box)
    format('%.3f, %.3f', (box.center.x - @box.left) * @dbu, (box.center.y - @box.bottom) * @dbu)
  end

  # Full-width band of a metal across one edge, or nil. Every row of the band
  # is covered from the left to the right edge of the boundary, and the edge
  # line lies inside it.
  def rail(metal, edge)
    key = [metal, edge]
    @rails[key] = find_rail(metal, edge == :bottom ? @box.bottom : @box.top) unless @rails.key?(key)
    @rails[key]
  end

  def find_rail(metal, y)
    # Find the rows that the metal leaves open, each gap by its extent
    column = RBA::Box.new(@box.left, @window.bottom, @box.right, @window.top)
    gaps = (RBA::Region.new(column) - layer(metal)).each.map(&:bbox)
    return nil if gaps.any? { |gap| gap.bottom < y && gap.top > y }

    # Grow the band from the edge line to the nearest gap on either side
    low = ([@window.bottom] + gaps.map(&:top).select { |top| top <= y }).max
    high = ([@window.top] + gaps.map(&:bottom).select { |bottom| bottom >= y }).min
    low < y && high > y ? RBA::Box.new(@box.left, low, @box.right, high) : nil
  end

  # Both rail bands that exist, as one region
  def rails(metal)
    RBA::Region.new([rail(metal, :bottom), rail(metal, :top)].compact)
  end

  # Thin box along one boundary edge, a marker for what is missing there
  def edge_marker(edge)
    y = edge == :bottom ? @box.bottom : @box.top
    RBA::Region.new(RBA::Box.new(@box.left, y - 10, @box.right, y + 10))
  end

  # Small box around a point, a marker for a label
  def point_marker(point)
    RBA::Region.new(RBA::Box.new(point.x - 10, point.y - 10, point.x + 10, point.y + 10))
  end

  # Device conductors, :poly for GatPoly without resistor bodies and
  # :diffusion for the Activ beside the gates
  def device_layer(key)
    @layers[:poly] ||= (layer(:gatpoly) - layer(:polyres)).merged
    @layers[:diffusion] ||= (layer(:activ) - layer(:gatpoly)).merged
    @layers.fetch(key)
  end

  # Trace a net from seed polygons through the vias. With devices set, the
  # trace also runs through Cont into GatPoly and source or drain Activ. A
  # poly resistor body under PolyRes is cut out, so its two heads stay apart.
  def trace(seeds, devices: false)
    conductors = METALS.keys
    links = METALS.keys.each_cons(2).map { |lower, upper| [lower, "#{lower}.via", upper] }
    if devices
      device_layer(:poly)
      conductors += %i[poly diffusion]
      links += [[:poly, :cont, 'Metal1'], [:diffusion, :cont, 'Metal1']]
    end
    net = conductors.to_h { |key| [key, RBA::Region.new] }
    seeds.each { |key, region| net[key] = layer(key).interacting(region) }

    # Grow the net until no link adds a polygon
    loop do
      grown = false
      links.each do |lower, via, upper|
        [[lower, upper], [upper, lower]].each do |from, to|
          next if net[from].is_empty?

          reached = layer(to).interacting(net[to] + layer(via).interacting(net[from]))
          next if reached.count == net[to].count

          net[to] = reached
          grown = true
        end
      end
      break unless grown
    end
    net
  end

  # Metal2 track of an x position, its index and whether x is its centre
  def track(x, pitch)
    offset = x - @box.left
    index = offset.div(pitch)
    [index, 2 * offset == (2 * index + 1) * pitch]
  end

  def sites(pitch)
    @box.width / pitch
  end
end

# One rule, its markers and the notes printed for them
class QuelmRule
  attr_reader :name, :about, :value, :markers, :count

  def initialize(name, about, value, edge_pairs: false)
    @name = name
    @about = about
    @value = value
    @markers = edge_pairs ? RBA::EdgePairs.new : RBA::Region.new
    @count = 0
  end

  # Add markers of one cell, printing each with its note
  def mark(cell, markers, note)
    markers.each do |marker|
      @count += 1
      puts("  #{cell.name}: #{@name}: #{note} at #{cell.where(marker.bbox)} um")
    end
    @markers += markers
  end

  def message
    "#{@name} : #{@about} : #{@value}"
  end
end

# Write a rule's markers to the report and print its count
quelm_results = []
finish_rule = lambda do |rule|
  DRC::DRCLayer.new(self, rule.markers).output(rule.name, rule.message)
  puts("Rule #{rule.message} : #{rule.count} marker(s)")
  quelm_results << rule
end

#================================================
#-------------------- CELLS ---------------------
#================================================

logger.info('Finding the cells by their boundaries')

# Collect every boundary with the name of the cell that holds it
margin = to_dbu.call('site_width') / 2
quelm_cells = []
boundary_index = source.layout.find_layer(*KIT_LAYERS[:boundary])
if boundary_index
  iterator = RBA::RecursiveShapeIterator.new(source.layout, source.cell_obj, boundary_index)
  until iterator.at_end?
    shape = iterator.shape
    if shape.is_box? || shape.is_polygon? || shape.is_path?
      boundary = shape.polygon.transformed(iterator.trans)
      quelm_cells << QuelmCell.new(iterator.cell.name, boundary, margin, drawn, texts, layout_dbu)
    end
    iterator.next
  end
end
raise "Quelm deck: no cell boundary on #{KIT_LAYERS[:boundary].join('/')} in #{$input}" if quelm_cells.empty?

quelm_cells.sort_by! { |cell| [cell.box.left, cell.box.bottom] }
logger.info("#{quelm_cells.size} cells: #{quelm_cells.map(&:name).join(', ')}")

#================================================
#------------------ Q.template ------------------
#================================================

logger.info('Starting Q.template table')

# Rule Q.template.a: Every cell boundary is a rectangle cell_height high
logger.info('Executing rule Q.template.a')
q_template_a_value = quelm_rules['cell_height']
q_template_a = QuelmRule.new('Q.template.a', 'Cell height', "#{q_template_a_value} um")
height = to_dbu.call('cell_height')
quelm_cells.each do |cell|
  marker = RBA::Region.new(cell.boundary)
  q_template_a.mark(cell, marker, 'boundary is not a rectangle') unless cell.boundary.is_box?
  next if cell.box.height == height

  q_template_a.mark(cell, marker, "boundary is #{format('%.3f', cell.box.height * layout_dbu)} um high")
end
finish_rule.call(q_template_a)

# Rule Q.template.b: Every cell boundary is a multiple of site_width wide
logger.info('Executing rule Q.template.b')
q_template_b_value = quelm_rules['site_width']
q_template_b = QuelmRule.new('Q.template.b', 'Cell width a multiple of the site width', "#{q_template_b_value} um")
site = to_dbu.call('site_width')
quelm_cells.each do |cell|
  next if (cell.box.width % site).zero?

  q_template_b.mark(cell, RBA::Region.new(cell.boundary),
                    "boundary is #{format('%.3f', cell.box.width * layout_dbu)} um wide")
end
finish_rule.call(q_template_b)

# Rule Q.template.c: VSS and VDD are labelled on rail_layer rails that run
# across the whole cell along the bottom and the top edge
logger.info('Executing rule Q.template.c')
q_template_c_value = quelm_rules['rail_layer']
q_template_c = QuelmRule.new('Q.template.c', "#{GROUND_NET} and #{SUPPLY_NET} rails along the bottom and top edges",
                             q_template_c_value)
rail_layer = quelm_rules['rail_layer']
quelm_cells.each do |cell|
  [[GROUND_NET, :bottom], [SUPPLY_NET, :top]].each do |net, edge|
    band = cell.rail(rail_layer, edge)
    if band
      span = [band.bottom, band.top].map { |y| format('%.3f', (y - cell.box.bottom) * layout_dbu) }.join(' to ')
      logger.info("#{cell.name} has a #{rail_layer} rail from #{span} um along its #{edge} edge")
    else
      q_template_c.mark(cell, cell.edge_marker(edge), "no #{rail_layer} rail along the #{edge} edge")
    end
    points = cell.texts(rail_layer).select { |text, _| text == net }.map(&:last)
    q_template_c.mark(cell, cell.edge_marker(edge), "no #{net} label on #{rail_layer}") if points.empty?
    next unless band

    points.reject { |point| band.contains?(point) }.each do |point|
      q_template_c.mark(cell, cell.point_marker(point), "label #{net} is not on the #{edge} rail")
    end
  end
end
finish_rule.call(q_template_c)

# Rule Q.template.d: Every shape lies inside one cell boundary widened by half
# a site, so that each cell is judged on its own
logger.info('Executing rule Q.template.d')
q_template_d_value = format('%.2f um', margin * layout_dbu)
q_template_d = QuelmRule.new('Q.template.d', 'Shapes inside one cell boundary, cells apart',
                             "margin #{q_template_d_value}")
windows = RBA::Region.new(quelm_cells.map(&:window))
outside_layout = QuelmCell.new(source.cell_obj.name, RBA::Polygon.new(source.cell_obj.bbox), 0, drawn, texts, layout_dbu)
drawn.each do |key, region|
  next if key == :boundary

  outside = region - windows
  q_template_d.mark(outside_layout, outside, "#{key} outside every cell boundary") unless outside.is_empty?
end
quelm_cells.combination(2).each do |first, second|
  overlap = RBA::Region.new(first.window) & RBA::Region.new(second.window)
  q_template_d.mark(first, overlap, "#{first.name} and #{second.name} are less than a site apart") unless overlap.is_empty?
end
finish_rule.call(q_template_d)

#================================================
#-------------------- Q.ring --------------------
#================================================

logger.info('Starting Q.ring table')

# Ring derivations
rings = {}
quelm_cells.each do |cell|
  gates = (cell.layer(:activ) & cell.layer(:gatpoly)) - cell.layer(:nwell)
  ptap = ((cell.layer(:activ) & cell.layer(:psd)) - cell.layer(:nwell)).merged
  closed = RBA::Region.new(ptap.each.select { |polygon| polygon.holes.positive? })
  rings[cell] = { gates: gates, rings: closed, holes: closed.holes }
  logger.info("#{cell.name} has #{gates.count} NMOS gates and #{closed.count} closed ptap rings, #{closed.holes.count} hole(s)")
end

# Rule Q.ring.a: Every NMOS gate lies in the hole of one closed ring of Activ
# with pSD
logger.info('Executing rule Q.ring.a')
q_ring_a = QuelmRule.new('Q.ring.a', 'NMOS gate inside a closed ptap ring', 'Activ with pSD')
quelm_cells.each do |cell|
  found = rings[cell]
  next if found[:gates].is_empty?

  note = found[:rings].is_empty? ? 'NMOS gate and no closed ptap ring in the cell' : 'NMOS gate outside every closed ptap ring'
  q_ring_a.mark(cell, found[:gates].not_inside(found[:holes]), note)
end
finish_rule.call(q_ring_a)

# Rule Q.ring.b: Min. width of a guard ring is guard_ring_min_width
logger.info('Executing rule Q.ring.b')
q_ring_b_value = quelm_rules['guard_ring_min_width']
q_ring_b = QuelmRule.new('Q.ring.b', 'Min. guard ring width', "#{q_ring_b_value} um", edge_pairs: true)
ring_width = to_dbu.call('guard_ring_min_width')
quelm_cells.each do |cell|
  narrow = rings[cell][:rings].width_check(ring_width)
  q_ring_b.mark(cell, narrow, "ring narrower than #{q_ring_b_value} um")
end
finish_rule.call(q_ring_b)

# Rule Q.ring.c: A guard ring is contacted and covered by Metal1 all round
logger.info('Executing rule Q.ring.c')
q_ring_c = QuelmRule.new('Q.ring.c', 'Guard ring with Cont and Metal1', 'Cont, Metal1')
quelm_cells.each do |cell|
  closed = rings[cell][:rings]
  q_ring_c.mark(cell, closed.not_interacting(cell.layer(:cont)), 'ring without Cont')
  q_ring_c.mark(cell, closed - cell.layer('Metal1'), 'ring not covered by Metal1')
end
finish_rule.call(q_ring_c)

# Rule Q.ring.d: The Metal1 of a guard ring connects to the rail_layer shape
# labelled VSS
logger.info('Executing rule Q.ring.d')
q_ring_d_value = quelm_rules['rail_layer']
q_ring_d = QuelmRule.new('Q.ring.d', "Guard ring tied to #{GROUND_NET}", "#{GROUND_NET} on #{q_ring_d_value}")
quelm_cells.each do |cell|
  closed = rings[cell][:rings]
  next if closed.is_empty?

  points = cell.texts(rail_layer).select { |text, _| text == GROUND_NET }.map(&:last)
  seed = cell.holding(rail_layer, points)
  if seed.is_empty?
    q_ring_d.mark(cell, closed, "no #{rail_layer} labelled #{GROUND_NET} to tie the ring to")
    next
  end
  ground = cell.trace({ rail_layer => seed })
  loose = cell.layer('Metal1').interacting(closed) - ground['Metal1']
  q_ring_d.mark(cell, loose, "ring Metal1 not connected to #{GROUND_NET}")
end
finish_rule.call(q_ring_d)

#================================================
#------------------- Q.drain --------------------
#================================================

logger.info('Starting Q.drain table')

# Cells with a hold stage and their number of hold pairs. A study variant
# carries its cell's name with a suffix after an underscore.
HOLD_STAGES = { 'CML_DLAT' => 1, 'CML_DFF' => 2 }.freeze

# Nets of one cell, each traced once
class QuelmNets
  def initialize(cell)
    @cell = cell
    @index = {}
    @nets = []
  end

  # Net number of a conductor polygon
  def of(key, polygon)
    found = @index[[key, polygon.to_s]]
    return found if found

    net = @cell.trace({ key => RBA::Region.new(polygon) }, devices: true)
    number = @nets.size
    @nets << net
    net.each { |layer_key, region| region.each { |shape| @index[[layer_key, shape.to_s]] = number } }
    held = @index.key?([key, polygon.to_s])
    raise "Quelm deck: #{@cell.name} has a #{key} polygon that its own net does not hold" unless held

    number
  end

  # Labels of a net, nil if internal
  def name(number)
    net = @nets.fetch(number)
    found = METALS.keys.flat_map do |metal|
      @cell.texts(metal).select { |_, point| net[metal].each.any? { |shape| shape.inside?(point) } }.map(&:first)
    end
    found.empty? ? nil : found.uniq.sort.join('/')
  end
end

# Name a ring by its number, counted from the left
ring_name = ->(index) { "ring #{index + 1}" }

# Name the rings that hold one device
device_rings = lambda do |indices|
  case indices.size
  when 0 then 'no ring'
  when 1 then ring_name.call(indices.first)
  else "rings #{indices[0..-2].map { |index| index + 1 }.join(', ')} and #{indices.last + 1}"
  end
end

# Name a hold pair by the labels of its two nets
pair_nets = lambda do |pair|
  labelled = pair[:names].compact.sort
  case labelled.size
  when 2 then "pair on #{labelled.join(' and ')}"
  when 1 then "pair on #{labelled.first} and an unlabelled net"
  else 'pair on two unlabelled nets'
  end
end
describe_pair = ->(cell, pair) { "#{pair_nets.call(pair)} at #{cell.where(pair[:box])} um" }

# Length in um on the database grid
decimals = [(-Math.log10(layout_dbu) - 1e-9).ceil, 2].max
in_um = ->(value) { format("%.#{decimals}f", value * layout_dbu).sub(/(\.\d\d\d*?)0+\z/, '\1') }

# Hold derivations. Every NMOS gate is a finger with its gate net and the two
# diffusions beside it. The fingers of one gate net that share one drain net
# are a device, and two devices are a hold pair when the gate of each lies on
# the drain net of the other. Each device's drain is the Activ of its own
# drain strips, so that a track device on the same net is not measured.
#
# Each pair then goes to the closed ring whose hole holds the drains of both
# its devices. A ring is a hole of the Q.ring derivation, not a ptap polygon,
# because two cores that share a ring side leave one polygon with two holes.
hold = {}
quelm_cells.each do |cell|
  _, expected = HOLD_STAGES.find { |base, _| cell.name == base || cell.name.start_with?("#{base}_") }
  if expected.nil?
    logger.info("#{cell.name} has no hold stage, Q.drain does not apply")
    next
  end

  nets = QuelmNets.new(cell)
  poly = cell.device_layer(:poly)
  diffusion = cell.device_layer(:diffusion)
  gates = (cell.layer(:activ) & cell.layer(:gatpoly)) - cell.layer(:nwell)
  unread = []
  devices = {}
  gates.each do |gate|
    finger = RBA::Region.new(gate)
    sides = diffusion.interacting(finger).each.to_a
    gate_poly = poly.interacting(finger).each.to_a
    if sides.size != 2 || gate_poly.size != 1
      unread << [finger, sides.size, gate_poly.size]
      next
    end

    # Skip a finger with one net on both sides, a MOS capacitor
    gate_net = nets.of(:poly, gate_poly.first)
    side_nets = sides.map { |side| nets.of(:diffusion, side) }
    next if side_nets.uniq.size == 1

    # Add the finger to the device of each side as drain
    sides.zip(side_nets).each { |side, drain_net| (devices[[gate_net, drain_net]] ||= RBA::Region.new).insert(side) }
  end

  # Pair the devices whose gate lies on the other's drain net
  crossed = devices.keys.select { |gate_net, drain_net| gate_net < drain_net && devices.key?([drain_net, gate_net]) }
  pairs = crossed.map do |first, second|
    drains = [devices[[first, second]], devices[[second, first]]]
    { names: [nets.name(first), nets.name(second)], drains: drains, box: drains[0].bbox + drains[1].bbox }
  end

  # Number the holes of the closed rings from the left
  holes = rings[cell][:holes].each.sort_by { |hole| [hole.bbox.left, hole.bbox.bottom] }

  # Find the rings of each device, then the one ring of each pair
  pairs.each do |pair|
    pair[:rings] = pair[:drains].map do |drains|
      holes.each_index.reject { |index| drains.interacting(RBA::Region.new(holes[index])).is_empty? }
    end
    whole = pair[:rings].uniq.size == 1 && pair[:rings].first.size == 1
    pair[:ring] = whole ? pair[:rings].first.first : nil
  end

  # Count the pairs of each ring, and judge every ring with a hold device
  counts = holes.each_index.map { |index| pairs.count { |pair| pair[:ring] == index } }
  judged = pairs.flat_map { |pair| pair[:rings].flatten }.uniq.sort

  hold[cell] = { expected: expected, pairs: pairs, unread: unread, holes: holes, counts: counts, judged: judged }
  logger.info("#{cell.name} has #{gates.count} NMOS gates, #{pairs.size} cross-coupled hold pair(s), expected #{expected}")
  pairs.each do |pair|
    where = pair[:ring] ? "in #{ring_name.call(pair[:ring])}" : "with its devices in #{pair[:rings].map(&device_rings).join(' and ')}"
    logger.info("#{cell.name} hold #{describe_pair.call(cell, pair)} #{where}")
  end
  holes.each_with_index do |hole, index|
    logger.info("#{cell.name} #{ring_name.call(index)} at #{cell.where(hole.bbox)} um holds #{counts[index]} hold pair(s)")
  end
end

# Rule Q.drain.a: Min. spacing of the two hold-stage drains of a hold pair is
# hold_drain_min_spacing, edge to edge
logger.info('Executing rule Q.drain.a')
q_drain_a_value = quelm_rules['hold_drain_min_spacing']
q_drain_a = QuelmRule.new('Q.drain.a', 'Min. hold-stage drain spacing', "#{q_drain_a_value} um", edge_pairs: true)
drain_spacing = to_dbu.call('hold_drain_min_spacing')
hold.each do |cell, found|
  logger.info("#{cell.name} has no hold pair to measure, see Q.drain.b") if found[:pairs].empty?

  # Measure every edge pair across the cell without shielding. The least of
  # them is the spacing, and each one under the value is a marker.
  reach = cell.window.width + cell.window.height
  found[:pairs].each do |pair|
    first, second = pair[:drains]
    measured = first.separation_check(second, reach, false, RBA::Region::Euclidian, nil, nil, nil, false)
    if measured.is_empty?
      raise "Quelm deck: #{cell.name} has a hold #{describe_pair.call(cell, pair)} whose drains cannot be measured"
    end

    spacing = measured.each.map(&:distance).min
    logger.info("#{cell.name} hold drains #{in_um.call(spacing)} um apart (Q.drain.a, #{q_drain_a_value} um), " \
                "#{describe_pair.call(cell, pair)}")
    measured.with_distance(0, drain_spacing, false).each do |close|
      q_drain_a.mark(cell, RBA::EdgePairs.new.tap { |marker| marker.insert(close) },
                     "hold drains #{in_um.call(close.distance)} um apart, #{pair_nets.call(pair)}")
    end
  end
end
finish_rule.call(q_drain_a)

# Rule Q.drain.b: A cell with a hold stage has exactly its number of hold
# pairs, both devices of each pair lie in one closed ring, every ring that holds
# a hold device holds one pair, and every NMOS gate in the cell has one GatPoly
# and two diffusions beside it
logger.info('Executing rule Q.drain.b')
q_drain_b_value = (['1 per ring'] + HOLD_STAGES.map { |base, count| "#{count} in #{base}" }).join(', ')
q_drain_b = QuelmRule.new('Q.drain.b', 'Cross-coupled hold pairs found from connectivity', q_drain_b_value)
hold.each do |cell, found|
  found[:unread].each do |finger, sides, polys|
    q_drain_b.mark(cell, finger, "NMOS gate with #{sides} diffusion(s) beside it and #{polys} GatPoly, expected 2 and 1")
  end

  # Mark each pair whose devices do not share one ring
  found[:pairs].each do |pair|
    next if pair[:ring]

    first, second = pair[:rings].map(&device_rings)
    q_drain_b.mark(cell, RBA::Region.new(pair[:box]),
                   "#{pair_nets.call(pair)} has one device in #{first} and the other in #{second}, expected both in one ring")
  end

  # Mark each ring with a hold device and not one pair
  found[:judged].each do |index|
    next if found[:counts][index] == 1

    q_drain_b.mark(cell, RBA::Region.new(found[:holes][index]),
                   "#{ring_name.call(index)} holds #{found[:counts][index]} cross-coupled hold pair(s), expected 1")
  end

  # Mark the cell when its total is off, with every ring's count
  next if found[:pairs].size == found[:expected]

  per_ring = found[:counts].each_with_index.map { |count, index| "#{ring_name.call(index)} holds #{count}" }
  per_ring = ['no closed ring'] if per_ring.empty?
  q_drain_b.mark(cell, RBA::Region.new(cell.boundary),
                 "found #{found[:pairs].size} cross-coupled hold pair(s), expected #{found[:expected]} (#{per_ring.join(', ')})")
end
finish_rule.call(q_drain_b)

#================================================
#-------------------- Q.bias --------------------
#================================================

logger.info('Starting Q.bias table')

# Bias derivations. A cell that names the bias net anywhere must carry it on
# bias_layer, and its net is traced from that label through every via.
bias_net = quelm_rules['bias_net']
bias_layer = quelm_rules['bias_layer']
pitch = site
bias = {}
quelm_cells.each do |cell|
  named = METALS.keys.select { |metal| cell.texts(metal).any? { |text, _| text == bias_net } }
  if named.empty?
    logger.info("#{cell.name} has no #{bias_net}, Q.bias does not apply")
    next
  end
  points = cell.texts(bias_layer).select { |text, _| text == bias_net }.map(&:last)
  seed = cell.holding(bias_layer, points)
  net = seed.is_empty? ? nil : cell.trace({ bias_layer => seed }, devices: true)
  pins = cell.holding("#{bias_layer}.pin", points)
  anchor = pins.is_empty? ? points.first : pins.bbox.center
  index, = anchor ? cell.track(anchor.x, pitch) : [nil]
  bias[cell] = { points: points, net: net, track: index }
  shapes = net ? net[bias_layer].count : 0
  logger.info("#{cell.name} has #{bias_net} on track #{index.inspect}, #{shapes} #{bias_layer} shapes on its net")
end

# Rule Q.bias.a: The bias net's bias_layer lies on one vertical track
logger.info('Executing rule Q.bias.a')
q_bias_a = QuelmRule.new('Q.bias.a', "#{bias_net} on one #{bias_layer} track", "#{bias_net} on #{bias_layer}")
bias.each do |cell, found|
  if found[:points].empty?
    q_bias_a.mark(cell, RBA::Region.new(cell.boundary), "#{bias_net} is named but has no label on #{bias_layer}")
    next
  end
  if found[:net].nil?
    found[:points].each { |point| q_bias_a.mark(cell, cell.point_marker(point), "#{bias_net} label on no #{bias_layer}") }
    next
  end
  column = RBA::Box.new(cell.box.left + found[:track] * pitch, cell.window.bottom,
                        cell.box.left + (found[:track] + 1) * pitch, cell.window.top)
  q_bias_a.mark(cell, found[:net][bias_layer] - RBA::Region.new(column),
                "#{bias_net} #{bias_layer} leaves track #{found[:track]}")
end
finish_rule.call(q_bias_a)

# Rule Q.bias.b: The bias net's track carries no other net on bias_layer
logger.info('Executing rule Q.bias.b')
q_bias_b = QuelmRule.new('Q.bias.b', "#{bias_net} track free of other nets", "#{bias_net} on #{bias_layer}")
bias.each do |cell, found|
  next if found[:net].nil?

  column = RBA::Box.new(cell.box.left + found[:track] * pitch, cell.box.bottom,
                        cell.box.left + (found[:track] + 1) * pitch, cell.box.top)
  others = (cell.layer(bias_layer) - found[:net][bias_layer]) & RBA::Region.new(column)
  q_bias_b.mark(cell, others, "another net on the #{bias_net} track #{found[:track]}")
end
finish_rule.call(q_bias_b)

# Rule Q.bias.c: The bias net touches no rail, neither on bias_layer nor
# through a via on rail_layer
logger.info('Executing rule Q.bias.c')
q_bias_c = QuelmRule.new('Q.bias.c', "#{bias_net} off the rails", "#{bias_net} on #{bias_layer}, rails on #{rail_layer}")
bias.each do |cell, found|
  next if found[:net].nil?

  rails = cell.rails(rail_layer)
  q_bias_c.mark(cell, found[:net][bias_layer].interacting(rails), "#{bias_net} #{bias_layer} on a rail")
  next if bias_layer == rail_layer

  q_bias_c.mark(cell, found[:net][rail_layer].interacting(rails), "#{bias_net} joined to a #{rail_layer} rail")
end
finish_rule.call(q_bias_c)

#================================================
#-------------------- Q.pins --------------------
#================================================

logger.info('Starting Q.pins table')

# Pin derivations, each label with the pin shapes under it and their tracks
pins = {}
unlabelled = {}
quelm_cells.each do |cell|
  labels = cell.texts(PIN_LAYER)
  pins[cell] = labels.map do |text, point|
    shapes = cell.holding("#{PIN_LAYER}.pin", [point])
    tracks = shapes.each.map { |shape| cell.track((shape.bbox.left + shape.bbox.right) / 2, pitch) }
    { name: text, point: point, shapes: shapes, tracks: tracks }
  end
  points = labels.map(&:last)
  unlabelled[cell] = RBA::Region.new(cell.layer("#{PIN_LAYER}.pin").each.reject do |shape|
    points.any? { |point| shape.inside?(point) }
  end)
end

# Rule Q.pins.a: Every Metal2 pin is labelled and centred on a Metal2 track,
# tracks at site_width / 2 + k site_width from the left edge
logger.info('Executing rule Q.pins.a')
q_pins_a_value = quelm_rules['site_width']
q_pins_a = QuelmRule.new('Q.pins.a', "#{PIN_LAYER} pins centred on the track grid", "pitch #{q_pins_a_value} um")
quelm_cells.each do |cell|
  q_pins_a.mark(cell, unlabelled[cell], "#{PIN_LAYER} pin without a label")
  pins[cell].each do |pin|
    if pin[:shapes].is_empty?
      q_pins_a.mark(cell, cell.point_marker(pin[:point]), "label #{pin[:name]} on no #{PIN_LAYER} pin")
      next
    end
    pin[:shapes].each.zip(pin[:tracks]).each do |shape, (index, centred)|
      next if centred && index >= 0 && index < cell.sites(pitch)

      q_pins_a.mark(cell, RBA::Region.new(shape), "pin #{pin[:name]} is not centred on a track")
    end
  end
end
finish_rule.call(q_pins_a)

# Pairs, each name with its complement
pairs = {}
quelm_cells.each do |cell|
  named = pins[cell].group_by { |pin| pin[:name] }
  pairs[cell] = named.keys.select { |name| name.end_with?(COMPLEMENT) }.map do |complement|
    [named[complement.delete_suffix(COMPLEMENT)], named[complement], complement]
  end
  found = pairs[cell].map { |_, _, complement| "#{complement.delete_suffix(COMPLEMENT)}/#{complement}" }
  logger.info("#{cell.name} has #{pins[cell].size} #{PIN_LAYER} pins, pairs #{found.empty? ? 'none' : found.join(' ')}")
end

# Rule Q.pins.b: The two pins of a differential pair lie on adjacent tracks
logger.info('Executing rule Q.pins.b')
q_pins_b_value = quelm_rules['site_width']
q_pins_b = QuelmRule.new('Q.pins.b', "Pair pins NAME and NAME#{COMPLEMENT} on adjacent tracks", "pitch #{q_pins_b_value} um")
quelm_cells.each do |cell|
  pairs[cell].each do |straight, complement, complement_name|
    if straight.nil?
      complement.each do |pin|
        q_pins_b.mark(cell, cell.point_marker(pin[:point]), "#{complement_name} has no pin #{complement_name.delete_suffix(COMPLEMENT)}")
      end
      next
    end
    sides = [straight, complement].map { |group| group.flat_map { |pin| pin[:tracks] }.select(&:last).map(&:first).uniq }
    next if sides.any?(&:empty?)

    names = [straight.first[:name], complement_name]
    next if sides.all? { |tracks| tracks.size == 1 } && (sides[0][0] - sides[1][0]).abs == 1

    (straight + complement).each do |pin|
      q_pins_b.mark(cell, pin[:shapes], "pair #{names.join(', ')} on tracks #{sides.map { |t| t.join('/') }.join(' and ')}")
    end
  end
end
finish_rule.call(q_pins_b)

# Rule Q.pins.c: The track of each pair pin is free of other Metal2 between the
# pin and both rails, so that the router can reach it from north and south
logger.info('Executing rule Q.pins.c')
q_pins_c = QuelmRule.new('Q.pins.c', "Pair pin tracks free towards both rails", "#{PIN_LAYER} to the #{rail_layer} rails")
quelm_cells.each do |cell|
  pairs[cell].each do |straight, complement, _|
    next if straight.nil?

    (straight + complement).each do |pin|
      pin[:shapes].each do |shape|
        box = shape.bbox
        own = cell.layer(PIN_LAYER).interacting(RBA::Region.new(shape))
        others = cell.layer(PIN_LAYER) - own
        [[:bottom, RBA::Box.new(box.left, cell.box.bottom, box.right, box.bottom)],
         [:top, RBA::Box.new(box.left, box.top, box.right, cell.box.top)]].each do |edge, corridor|
          next if corridor.empty? || corridor.height <= 0

          blocking = others & RBA::Region.new(corridor)
          q_pins_c.mark(cell, blocking, "#{PIN_LAYER} between pin #{pin[:name]} and the #{edge} rail")
        end
      end
    end
  end
end
finish_rule.call(q_pins_c)

#================================================
#------------------- SUMMARY --------------------
#================================================

total = quelm_results.sum(&:count)
failed = quelm_results.reject { |rule| rule.count.zero? }.map(&:name)
puts("Quelm deck: #{quelm_results.size} rules on #{quelm_cells.size} cell(s) (#{quelm_cells.map(&:name).join(', ')}), " \
     "#{total} marker(s)")
if total.positive?
  puts("Quelm deck: FAIL, markers in #{failed.join(', ')}")
  exit(1)
end
puts('Quelm deck: PASS')
