# encoding: utf-8
# Quelm cell template

require "json"

module Quelm

  # Template values, um
  HEIGHT = 7.56
  SITE = 0.48
  RAIL = 0.44
  RING = 0.30
  RING_INSET = 0.105
  RING_BOTTOM = RING_INSET + RING
  TRACK_OFFSET = 0.24

  # Kit layers
  LAYERS = {
    activ: [1, 0], gatpoly: [5, 0], cont: [6, 0], psd: [14, 0],
    salblock: [28, 0], extblock: [111, 0],
    metal1: [8, 0], metal1_pin: [8, 2], metal1_text: [8, 25],
    via1: [19, 0],
    metal2: [10, 0], metal2_pin: [10, 2], metal2_text: [10, 25],
    via2: [29, 0], metal3: [30, 0],
    boundary: [189, 4],
  }

  # Kit rules used by the template, um
  CONT = 0.16
  CONT_PITCH = 0.36
  CONT_EDGE = 0.09
  ACTIV_CONT = 0.07
  PSD_ACTIV = 0.03
  POLY_CONT = 0.07
  VIA_PAD_LONG = 0.29
  VIA_PAD_SHORT = 0.21
  METAL2_WIDTH = 0.20
  LANDING_WIDTH = 0.33
  PIN_LENGTH = 0.72

  # Read the macro's arguments
  def self.arguments
    sizes = $sizes or raise "quelm: give the sizes file with -rd sizes=FILE"
    output = $output or raise "quelm: give the GDS file with -rd output=FILE"
    [JSON.parse(File.read(sizes)), output]
  end

  # One drawn cell
  class Cell
    attr_reader :layout, :top, :width, :name

    # A part shares its parent's layout and PCells and draws no boundary, so
    # that the parent can place it, turned or mirrored, and flatten it.
    def initialize(name, sites, parent: nil)
      @name = name
      @sites = sites
      @width = sites * SITE
      if parent
        @layout = parent.layout
        @devices = parent.devices
      else
        @layout = RBA::Layout.new
        @layout.dbu = 0.001
        @layout.technology_name = "sg13g2"
        @devices = {}
      end
      @top = @layout.create_cell(name)
      @layers = {}
      LAYERS.each { |key, (layer, datatype)| @layers[key] = @layout.layer(layer, datatype) }
      @vias = {}
      boundary unless parent
    end

    attr_reader :devices

    # Convert um to database units
    def dbu(value)
      (value / @layout.dbu).round
    end

    def box(layer, left, bottom, right, top)
      raise "#{@name}: empty #{layer} box at #{left}, #{bottom}" if right <= left || top <= bottom
      @top.shapes(@layers[layer]).insert(RBA::Box.new(dbu(left), dbu(bottom), dbu(right), dbu(top)))
    end

    def label(layer, text, x, y)
      @top.shapes(@layers[layer]).insert(RBA::Text.new(text, RBA::Trans.new(dbu(x), dbu(y))))
    end

    # Metal2 track centre in site column k
    def track(k)
      raise "#{@name}: track #{k} is outside #{@sites} sites" if k < 0 || k >= @sites
      TRACK_OFFSET + SITE * k
    end

    def boundary
      box(:boundary, 0, 0, @width, HEIGHT)
    end

    # Draw both rails with their pins
    def rails
      half = RAIL / 2
      [["VSS", 0.0], ["VDD", HEIGHT]].each do |net, y|
        box(:metal1, 0, y - half, @width, y + half)
        box(:metal1_pin, 0, y - half, @width, y + half)
        label(:metal1_text, net, @width / 2, y)
      end
    end

    # Draw a closed substrate-tie ring on Activ, pSD, Cont and Metal1
    #
    # The ring's outer edge keeps RING_INSET from the cell's left, right and
    # bottom edges, so that the rings of two abutted cells keep the 0.21 um of
    # Act.b. Its pSD runs out to those edges and merges with the neighbour's,
    # which a gap under the 0.31 um of pSD.b would forbid.
    #
    # Give a side inset to pull the side segments further in, with their pSD
    # off the edges and only the bottom's pSD out to the edge.
    def ring_around(top, side_inset = RING_INSET)
      ring(side_inset, RING_INSET, @width - side_inset, top, side_inset == RING_INSET ? :all : :bottom)
    end

    def ring(left, bottom, right, top, flush = :none)
      w = RING
      sides = [
        [left, bottom, right, bottom + w], [left, top - w, right, top],
        [left, bottom, left + w, top], [right - w, bottom, right, top],
      ]
      sides.each do |l, b, r, t|
        box(:activ, l, b, r, t)
        box(:metal1, l, b, r, t)
      end
      psd = RBA::Region.new(RBA::Box.new(dbu(left - PSD_ACTIV), dbu(bottom - PSD_ACTIV), dbu(right + PSD_ACTIV), dbu(top + PSD_ACTIV)))
      psd += RBA::Region.new(RBA::Box.new(0, 0, dbu(@width), dbu(top + PSD_ACTIV))) if flush == :all
      psd += RBA::Region.new(RBA::Box.new(0, 0, dbu(@width), dbu(bottom + w + PSD_ACTIV))) if flush == :bottom
      psd -= RBA::Region.new(RBA::Box.new(dbu(left + w + PSD_ACTIV), dbu(bottom + w + PSD_ACTIV), dbu(right - w - PSD_ACTIV), dbu(top - w - PSD_ACTIV)))
      raise "#{@name}: the ring's pSD leaves the cell" unless (psd - RBA::Region.new(RBA::Box.new(0, 0, dbu(@width), dbu(HEIGHT)))).is_empty?
      @top.shapes(@layers[:psd]).insert(psd)

      # Contact the top and bottom sides only
      end_gap = CONT_EDGE + CONT / 2
      contacts_along(left + end_gap, right - end_gap, bottom + w / 2, :x)
      contacts_along(left + end_gap, right - end_gap, top - w / 2, :x)
    end

    def contacts_along(from, to, at, direction)
      count = ((to - from) / CONT_PITCH).floor + 1
      return if count < 1

      # Keep the row on the kit's 5 nm grid where its ends are not
      start = ((from + to) / 2 - (count - 1) * CONT_PITCH / 2).fdiv(0.005).round * 0.005
      half = CONT / 2
      count.times do |i|
        c = start + i * CONT_PITCH
        x, y = direction == :x ? [c, at] : [at, c]
        box(:cont, x - half, y - half, x + half, y + half)
      end
    end

    # Draw a vertical Metal2 pin stripe on track k over the vias placed on it.
    # The stripe stops at its last via, which keeps the coupling between the
    # two pins of a pair and the load on each small.
    #
    # Give reach to run a stripe on to further levels, so that the two pins
    # of a pair can be drawn alike.
    def pin_stripe(net, k, reach = [])
      x = track(k)
      ys = @vias[dbu(x)] or raise "#{@name}: pin #{net} on track #{k} has no via"
      ys += reach
      bottom, top = ys.min - VIA_PAD_LONG / 2, ys.max + VIA_PAD_LONG / 2
      if top - bottom < PIN_LENGTH
        middle = (bottom + top) / 2
        bottom, top = middle - PIN_LENGTH / 2, middle + PIN_LENGTH / 2
      end
      half = METAL2_WIDTH / 2
      box(:metal2, x - half, bottom, x + half, top)
      box(:metal2_pin, x - half, bottom, x + half, top)
      label(:metal2_text, net, x, (bottom + top) / 2)
      x
    end

    # Draw a Metal2 stripe on track k as pin_stripe does, with no pin or label
    def stripe(k, reach = [])
      x = track(k)
      ys = @vias[dbu(x)] or raise "#{@name}: stripe on track #{k} has no via"
      ys += reach
      bottom, top = ys.min - VIA_PAD_LONG / 2, ys.max + VIA_PAD_LONG / 2
      half = METAL2_WIDTH / 2
      box(:metal2, x - half, bottom, x + half, top)
      x
    end

    # Draw a Metal2 jumper on track k over the vias placed on it, with no pin
    def jumper(k)
      x = track(k)
      ys = @vias[dbu(x)] or raise "#{@name}: jumper on track #{k} has no via"
      half = METAL2_WIDTH / 2
      box(:metal2, x - half, ys.min - VIA_PAD_LONG / 2, x + half, ys.max + VIA_PAD_LONG / 2)
    end

    # Place a kit via_stack from Metal1 to Metal2, turned to run along a stripe
    # unless it sits across a horizontal Metal1 strip
    #
    # A via that no stripe or jumper on its track may reach is not recorded.
    def via1(x, y, turn = :r90, record = true)
      (@vias[dbu(x)] ||= []) << y if record
      place("via_stack", { "b_layer" => "Metal1", "t_layer" => "Metal2", "vn_columns" => 1, "vn_rows" => 1 }, x, y, turn)
    end

    # Place a kit via_stack from Metal2 to Metal3, turned to run along the
    # Metal2 stripe, whose neighbours on the next tracks it then clears
    def via2(x, y)
      place("via_stack", { "b_layer" => "Metal2", "t_layer" => "Metal3", "vn_columns" => 1, "vn_rows" => 1 }, x, y, :r90)
    end

    # Widen a lone Metal1 landing to the kit's least Metal1 area
    def landing(x, y)
      box(:metal1, x - LANDING_WIDTH / 2, y - VIA_PAD_LONG / 2, x + LANDING_WIDTH / 2, y + VIA_PAD_LONG / 2)
    end

    # Place a kit via_stack from GatPoly to Metal1
    def poly_contact(x, y)
      place("via_stack", { "b_layer" => "GatPoly", "t_layer" => "Metal1", "vn_columns" => 1, "vn_rows" => 1 }, x, y, :r90)
    end

    # Place a kit PCell from SG13_dev with its origin at x, y
    def place(device, parameters, x, y, turn = :r0)
      pcell = variant(device, parameters)
      rotation = { r0: RBA::Trans::R0, r90: RBA::Trans::R90, m90: RBA::Trans::M90 }.fetch(turn)
      trans = RBA::Trans.new(rotation, dbu(x), dbu(y))
      @top.insert(RBA::CellInstArray.new(pcell.cell_index, trans))
      pcell
    end

    # Make a kit PCell from SG13_dev without placing it, to read its extents
    def variant(device, parameters)
      text = parameters.map { |k, v| [k, v.is_a?(Numeric) ? v : v.to_s] }.to_h
      key = [device, text.sort].inspect
      pcell = (@devices[key] ||= @layout.create_cell(device, "SG13_dev", text))
      raise "#{@name}: the kit's PCell #{device} is not available, set KLAYOUT_PATH to the kit's klayout folder" if pcell.nil?
      pcell
    end

    # Box of a PCell's layer shapes in um, relative to its origin
    def extent(pcell, layer)
      region = RBA::Region.new(pcell.begin_shapes_rec(@layers[layer]))
      raise "#{@name}: PCell #{pcell.name} has no #{layer}" if region.is_empty?
      b = region.bbox
      [b.left, b.bottom, b.right, b.top].map { |v| v * @layout.dbu }
    end

    # Write the GDS with the PCells flattened into the top cell
    def write(path)
      @top.flatten(true)
      @layout.cleanup
      dir = File.dirname(path)
      Dir.mkdir(dir) unless File.directory?(dir)
      @layout.write(path)
      puts "#{@name}: #{format('%.2f', @width)} by #{HEIGHT} um, #{@sites} sites, wrote #{path}"
    end
  end

  # Device strip helpers for a kit nmos PCell of ng fingers
  #
  # Unturned, the fingers run up and strips and fingers are ordered left to
  # right by x. Turned :r90, the fingers run across, the instance is moved
  # so that its Activ starts at x, y, and strips and fingers are ordered
  # bottom to top by y.
  class Nmos
    attr_reader :x, :y, :w, :l, :ng, :turn

    def initialize(cell, x, y, w, l, ng, turn = :r0)
      @cell, @x, @y, @w, @l, @ng, @turn = cell, x, y, w, l, ng, turn
      @finger_length = w.to_f / ng
      origin_x = turn == :r90 ? x + @finger_length : x
      @pcell = cell.place("nmos", { "w" => "#{w}u", "l" => "#{l}u", "ng" => ng.to_s }, origin_x, y, turn)
      trans = RBA::DCplxTrans.new(1.0, turn == :r90 ? 90.0 : 0.0, false, origin_x, y)
      dbu = cell.layout.dbu

      # Read the strips and fingers in cell coordinates
      boxes = lambda do |layer|
        region = RBA::Region.new(@pcell.begin_shapes_rec(cell.layout.layer(layer, 0))).merged
        region.each.map { |p| trans * RBA::DBox.new(p.bbox.left * dbu, p.bbox.bottom * dbu, p.bbox.right * dbu, p.bbox.top * dbu) }
      end
      across = turn == :r90 ? ->(b) { [b.bottom, b.top] } : ->(b) { [b.left, b.right] }
      @strips = boxes.call(8).map { |b| across.call(b).sum / 2.0 }.sort
      @fingers = boxes.call(5).map { |b| across.call(b) }.sort
      raise "#{cell.name}: nmos PCell has #{@strips.size} strips, expected #{ng + 1}" if @strips.size != ng + 1
      raise "#{cell.name}: nmos PCell has #{@fingers.size} fingers, expected #{ng}" if @fingers.size != ng
    end

    # Centre of strip i across the fingers
    def strip(i)
      @strips[i]
    end

    # Both edges of finger i across its length
    def finger(i)
      @fingers[i]
    end

    # Activ edges
    def bottom
      @y
    end

    def top
      @turn == :r90 ? @strips.last + 0.15 : @y + @finger_length
    end

    def left
      @x
    end

    def right
      @turn == :r90 ? @x + @finger_length : @strips.last + 0.15
    end
  end
end
