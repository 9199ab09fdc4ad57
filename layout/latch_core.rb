# encoding: utf-8
# Quelm latch core

module Quelm

  # One current-mode latch core, drawn from its design point
  #
  # Lower band, inside one ring, from the left: hold device MH1, the track
  # pair, hold device MH2, the clock pair and the tail. The track pair lies
  # between the two hold devices, whose drains it keeps apart. Every device but
  # the tail is turned so that its fingers run across.
  #
  # The hold devices have strips HOLD Q_N HOLD Q_N HOLD (MH1) and HOLD Q HOLD
  # Q HOLD (MH2) in 4 fingers, or HOLD Q_N HOLD in 2 where the fingers would
  # be too short for the PCell's pitch, with MH1 drawn as MH2 mirrored. The track pair is one island
  # of strips TRACK Q TRACK Q_N TRACK with fingers D_N D_N D D, so that each
  # output's drain strip is shared by two fingers. The clock pair is one island
  # of strips TRACK TAIL HOLD TAIL TRACK with fingers GATE GATE_N GATE_N GATE,
  # and its TAIL strips run into the tail.
  #
  # Three Metal1 lines below the devices carry HOLD, TRACK and Q, and one above
  # them carries Q_N, so that the two outputs run on opposite sides of the
  # devices and only across the hold and track columns. The TRACK line, which
  # starts at the track pair, lies next to the Q line, so that Q runs beside
  # another line only over MH2. Metal2 jumpers off the
  # pin tracks join strips to lines. Upper band: the two loads with both heads
  # at the bottom.
  class LatchCore
    # Template values, um. Long Metal1 lines keep 0.22 um from each other and
    # from strips (M1.e), and a via pad keeps 0.18 um from a line it faces.
    STRIP_HALF = 0.08
    LINE = 0.16
    SPACE = 0.18
    WIDE_SPACE = 0.22
    PAD = 0.145
    LEAST_SPAN = 0.6

    LOAD_GAP = 0.46
    LOAD_EDGE = 0.62

    # Keep the ring's sides and their pSD 0.31 um off the cell's edges
    # (EXTB.c), where a neighbour's loads may run their EXTBlock out to the edge
    SIDE_INSET = Quelm::RING_INSET + 0.24

    # Fingers of each device that the floorplan draws
    FINGERS = { "track" => [2], "hold" => [2, 4], "clock" => [2] }

    attr_reader :left, :right, :tracks, :name, :vbn_contact

    # Plan the core's columns from the left outer edge of its ring
    def initialize(name, sizes, left)
      @name = name
      @tail, @track, @hold, @clock, @load = %w[tail track hold clock load].map { |key| sizes.fetch(key) }
      FINGERS.each do |key, counts|
        device = sizes.fetch(key)
        raise "#{name}: the latch core takes #{key} devices of #{counts.join(' or ')} fingers, not #{device['ng']}" unless counts.include?(device.fetch("ng"))
      end
      raise "#{name}: the latch core takes loads with an odd bend count, not #{@load['b']}" if @load.fetch("b").even?
      @left = left
      @shift = 0.0
      plan

      # Move the devices right, inside the ring, where a wide left load could
      # not otherwise put its right head over Q_N's track. A line along the
      # heads would need the wider space above the ring, which the loads'
      # height cannot spare at every grid point.
      deficit = @load_n_x + @load_width - @load["w"] + 0.02 - (x_of(@q_n_track) + 0.01)
      if deficit > 0
        @shift = (deficit / Quelm::SITE).ceil * Quelm::SITE
        plan
      end
    end

    # Metal2 track centre of site column k
    def x_of(k)
      Quelm::TRACK_OFFSET + k * Quelm::SITE
    end

    # First track at or right of x
    def on_track(x)
      ((x - Quelm::TRACK_OFFSET) / Quelm::SITE).ceil
    end

    # Walk the elements left to right, each starting on a track. Every turned
    # device's strips run at least LEAST_SPAN, and far enough to carry the vias
    # of their tracks, which short fingers at a low current do not.
    def plan
      hold_finger = @hold["w"] / @hold["ng"]
      track_finger = @track["w"] / 2.0
      clock_finger = @clock["w"] / 2.0

      # MH1, drain riser on the left and gate column on the right
      cursor = @left + Quelm::RING + 0.30 + @shift
      @hold_1_riser = cursor + 0.30
      @hold_1_strips = @hold_1_riser + 0.30
      @hold_1_jumper = on_track(@hold_1_strips + PAD)
      @hold_1_right = @hold_1_strips + [hold_finger, LEAST_SPAN, x_of(@hold_1_jumper) + PAD + 0.01 - @hold_1_strips].max
      @hold_1_left = @hold_1_right - hold_finger
      @hold_1_column = on_track(@hold_1_right + 0.30)

      # Track pair, D on the outer gate column and D_N on the inner one
      @d_column = on_track(x_of(@hold_1_column) + STRIP_HALF + SPACE + 0.105)
      @d_n_column = @d_column + 1
      @track_left = x_of(@d_n_column) + 0.30
      @q_n_track = on_track(@track_left + 0.15)
      @q_track = @q_n_track + 1
      @track_right = @track_left + [track_finger, LEAST_SPAN, x_of(@q_track) + PAD + 0.05 - @track_left].max
      @track_jumper = on_track(@track_right + 0.35)

      # MH2, gate column on the left and drain riser on the right
      @hold_2_column = on_track(x_of(@track_jumper) + PAD + SPACE + 0.13)
      @hold_2_left = x_of(@hold_2_column) + 0.30
      @hold_2_jumper = on_track(@hold_2_left + PAD)
      @hold_2_right = @hold_2_left + [hold_finger, LEAST_SPAN, x_of(@hold_2_jumper) + PAD + 0.01 - @hold_2_left].max
      @hold_2_riser = @hold_2_right + 0.30

      # Clock pair, GATE on the outer gate column and GATE_N on the inner one
      @gate_column = on_track(@hold_2_riser + STRIP_HALF + SPACE + 0.105)
      @gate_n_column = @gate_column + 1
      @clock_left = x_of(@gate_n_column) + 0.30
      @clock_track_jumper = on_track(@clock_left + 0.15)
      @clock_hold_jumper = @clock_track_jumper + 1
      @clock_right = @clock_left + [clock_finger, LEAST_SPAN, x_of(@clock_hold_jumper) + PAD + 0.05 - @clock_left].max

      # Tail, joined to a short tail's strips by a bar
      tail_finger = @tail["w"] / @tail["ng"]
      @tail_bar = tail_finger < 1.53 + 0.15 + 0.08 + 0.1 ? @clock_right + 0.18 : nil
      @tail_left = @tail_bar ? @tail_bar + 0.16 + 0.19 : @clock_right + 0.30
      tail_width = @tail["ng"] * (@tail["l"] + 0.38) + 0.34
      @right = @tail_left + tail_width + 0.33 + Quelm::RING

      # Loads, the left one's right head on Q_N's track where the loads fit
      @load_width = (@load["b"] + 1) * @load["w"] + @load["b"] * 0.18
      @load_n_x = [x_of(@q_n_track) - @load_width + @load["w"] / 2, @left - SIDE_INSET + LOAD_EDGE].max
      @load_x = @load_n_x + @load_width + LOAD_GAP
      @right = [@right, @load_x + @load_width + LOAD_EDGE - SIDE_INSET].max

      @tracks = { "D" => @d_column, "D_N" => @d_n_column, "Q_N" => @q_n_track, "Q" => @q_track,
                  "GATE" => @gate_column, "GATE_N" => @gate_n_column }
    end

    # Draw the core in cell with its ring's outer edges at left and right.
    # nets names the core's D, D_N, GATE, GATE_N, Q, Q_N and VBN, and pins
    # lists the ones drawn as pins, the rest as plain Metal2, each reaching on
    # to the levels in reach.
    #
    # Give vbn as [:below, x] or [:above, x] to gate the tail from a VBN
    # contact at x beyond its ring's right side, where a neighbour's ring
    # steps aside. :above turns the tail over, with its poly bar and contact
    # above it, its odd strips tied up to the ring and its TAIL loop below.
    # Either leaves VBN's Metal2 to the neighbour.
    def draw(cell, ring_right, nets, pins, limit, reach: {}, vbn: nil)
      raise "#{@name}: the core needs its ring's right edge at #{format('%.3f', @right)} um, not #{format('%.3f', ring_right)}" if ring_right < @right - 0.001
      @cell = cell
      x = ->(k) { cell.track(k) }
      s = STRIP_HALF

      # Levels of the lines below the devices, and of the devices
      hold_line = Quelm::RING_BOTTOM + WIDE_SPACE
      track_line = hold_line + LINE + WIDE_SPACE
      q_line = track_line + LINE + WIDE_SPACE
      device_bottom = q_line + LINE + WIDE_SPACE - 0.07

      # Place the devices
      hold_1 = Quelm::Nmos.new(cell, @hold_1_left, device_bottom, @hold["w"], @hold["l"], @hold["ng"], :r90)
      track_device = Quelm::Nmos.new(cell, @track_left, device_bottom, 2 * @track["w"], @track["l"], 4, :r90)
      hold_2 = Quelm::Nmos.new(cell, @hold_2_left, device_bottom, @hold["w"], @hold["l"], @hold["ng"], :r90)
      clock_device = Quelm::Nmos.new(cell, @clock_left, device_bottom, 2 * @clock["w"], @clock["l"], 4, :r90)
      vbn_y = Quelm::RING_BOTTOM + SPACE + 0.145
      tail_finger = @tail["w"] / @tail["ng"]
      tail_bottom = [vbn_y + 0.33, clock_device.strip(3) + STRIP_HALF + 0.01 - tail_finger].max
      tail_device = Quelm::Nmos.new(cell, @tail_left, tail_bottom, @tail["w"], @tail["l"], @tail["ng"])

      # Level of the Q_N line above the devices, and the ring around them all
      top = [hold_1.top, track_device.top, clock_device.top].max
      q_n_line = top - 0.07 + WIDE_SPACE
      loop_bottom = tail_device.top + 0.20
      loop_top = loop_bottom + 0.16
      ring_top = [q_n_line + LINE + WIDE_SPACE, loop_top + SPACE].max + Quelm::RING
      cell.ring(@left, Quelm::RING_INSET, ring_right, ring_top, :bottom)

      # Hold devices: gate column, drain riser and a jumper joining the sources
      # to the HOLD line. MH1's gate (Q) drops to the Q line and its drain
      # (Q_N) rises to the Q_N line, MH2 the other way round.
      [[hold_1, @hold_1_column, @hold_1_jumper, @hold_1_riser, -1, @hold_1_strips],
       [hold_2, @hold_2_column, @hold_2_jumper, @hold_2_riser, 1, @hold_2_right]].each do |device, column, jumper, riser, side, strip_end|
        fingers = @hold["ng"]
        drains = (1...fingers).step(2).to_a
        sources = (0..fingers).step(2).to_a
        ys = (0...fingers).map do |i|
          bottom, top_edge = device.finger(i)
          if side > 0
            cell.box(:gatpoly, x.call(column), bottom, device.left, top_edge)
          else
            cell.box(:gatpoly, device.right, bottom, x.call(column), top_edge)
          end
          cell.poly_contact(x.call(column), (bottom + top_edge) / 2)
          (bottom + top_edge) / 2
        end
        if side < 0
          cell.box(:metal1, x.call(column) - s, q_line, x.call(column) + s, ys.last)
        else
          cell.box(:metal1, x.call(column) - s, ys[0], x.call(column) + s, q_n_line + LINE)
        end

        # Run the drain strips out to the riser, on the side away from the gates
        drains.each do |i|
          y = device.strip(i)
          near, far = side > 0 ? [device.right - 0.01, riser + s] : [riser - s, device.left + 0.01]
          cell.box(:metal1, near, y - s, far, y + s)
        end
        if side < 0
          cell.box(:metal1, riser - s, device.strip(1) - s, riser + s, q_n_line + LINE)
        else
          cell.box(:metal1, riser - s, q_line, riser + s, device.strip(drains.last) + s)
        end

        # Run the source strips out to the strips' end and join them on the
        # jumper, which takes them down to the HOLD line
        sources.each do |i|
          y = device.strip(i)
          near, far = side > 0 ? [device.right - 0.01, strip_end] : [strip_end, device.left + 0.01]
          cell.box(:metal1, near, y - s, far, y + s) if (far - near).abs > 0.02
          cell.via1(x.call(jumper), y, :r0)
        end
        cell.via1(x.call(jumper), hold_line + LINE / 2, :r0)
      end

      # Track pair: D_N on the lower two fingers in the inner column, D on the
      # upper two, taken one track left
      track_fingers = contact(track_device, x.call(@d_n_column))
      cell.box(:metal1, x.call(@d_n_column) - s, track_fingers[0], x.call(@d_n_column) + s, track_fingers[1])
      cell.via1(x.call(@d_n_column), track_device.strip(1))
      [2, 3].each do |i|
        cell.box(:metal1, x.call(@d_column) - 0.105, track_fingers[i] - s, x.call(@d_n_column), track_fingers[i] + s)
        cell.via1(x.call(@d_column), track_fingers[i])
      end

      # Join the TRACK strips past the fingers and take them down to the TRACK line
      [0, 2, 4].each do |i|
        y = track_device.strip(i)
        cell.box(:metal1, track_device.right - 0.01, y - s, x.call(@track_jumper) + PAD, y + s)
      end
      cell.box(:metal1, x.call(@track_jumper) - PAD, track_device.strip(0) - s, x.call(@track_jumper) + PAD, track_device.strip(4) + s)
      cell.via1(x.call(@track_jumper), track_device.strip(0), :r0)
      cell.via1(x.call(@track_jumper), track_line + LINE / 2, :r0)

      # Take Q from its strip down to the Q line, and Q_N up to the Q_N line,
      # on their pin tracks, past the fingers where they are short
      [1, 3].each do |i|
        y = track_device.strip(i)
        cell.box(:metal1, track_device.right - 0.01, y - s, @track_right, y + s) if @track_right > track_device.right + 0.01
      end
      cell.via1(x.call(@q_track), track_device.strip(1), :r0)
      cell.via1(x.call(@q_track), q_line + LINE / 2, :r0)
      cell.via1(x.call(@q_n_track), track_device.strip(3), :r0)
      cell.via1(x.call(@q_n_track), q_n_line + LINE / 2, :r0)

      # Clock pair: GATE_N on the inner fingers, GATE on the outer ones
      clock_fingers = contact(clock_device, x.call(@gate_n_column))
      cell.box(:metal1, x.call(@gate_n_column) - s, clock_fingers[1], x.call(@gate_n_column) + s, clock_fingers[2])
      cell.via1(x.call(@gate_n_column), clock_device.strip(2))
      [0, 3].each do |i|
        cell.box(:metal1, x.call(@gate_column) - 0.105, clock_fingers[i] - s, x.call(@gate_n_column), clock_fingers[i] + s)
        cell.via1(x.call(@gate_column), clock_fingers[i])
      end
      [0, 2, 4].each do |i|
        y = clock_device.strip(i)
        cell.box(:metal1, clock_device.right - 0.01, y - s, @clock_right, y + s)
      end

      # Take TRACK from both outer strips and HOLD from the middle one down to their lines
      cell.via1(x.call(@clock_track_jumper), clock_device.strip(0), :r0)
      cell.via1(x.call(@clock_track_jumper), clock_device.strip(4), :r0)
      cell.via1(x.call(@clock_track_jumper), track_line + LINE / 2, :r0)
      cell.via1(x.call(@clock_hold_jumper), clock_device.strip(2), :r0)
      cell.via1(x.call(@clock_hold_jumper), hold_line + LINE / 2, :r0)

      # Run the TAIL strips of the clock pair into the tail's left strip, or
      # join them on a bar and run the lower one on where the tail is short
      if @tail_bar
        [1, 3].each do |i|
          y = clock_device.strip(i)
          cell.box(:metal1, clock_device.right - 0.01, y - s, @tail_bar + 0.16, y + s)
        end
        cell.box(:metal1, @tail_bar, clock_device.strip(1) - s, @tail_bar + 0.16, clock_device.strip(3) + s)
        tail_strips = [clock_device.strip(1)]
        from = @tail_bar
      else
        tail_strips = [clock_device.strip(1), clock_device.strip(3)]
        from = clock_device.right - 0.01
      end
      tail_strips.each do |y|
        raise "#{@name}: a TAIL strip of the clock pair misses the tail" if y - s < tail_device.bottom || y + s > tail_device.top
        cell.box(:metal1, from, y - s, tail_device.strip(0) + s, y + s)
      end

      # Close the TAIL loop over the tail, its even strips, or under a tail
      # turned over
      last = @tail["ng"] - @tail["ng"] % 2
      side, contact_x = vbn
      over = side == :above
      loop_y = over ? tail_device.bottom - 0.20 - 0.16 : loop_bottom
      (0..last).step(2).each do |i|
        xs = tail_device.strip(i)
        if over
          cell.box(:metal1, xs - s, loop_y, xs + s, tail_device.bottom + 0.01)
        else
          cell.box(:metal1, xs - s, tail_device.top - 0.01, xs + s, loop_top)
        end
      end
      cell.box(:metal1, tail_device.strip(0) - s, loop_y, tail_device.strip(last) + s, loop_y + 0.16)

      # Tie the tail's odd strips to the ring, down, or up over a tail turned over
      odd = (1..@tail["ng"]).step(2).map { |i| tail_device.strip(i) }
      odd.each do |xs|
        if over
          cell.box(:metal1, xs - s, tail_device.top - 0.01, xs + s, ring_top - Quelm::RING + 0.01)
        else
          cell.box(:metal1, xs - s, Quelm::RING_BOTTOM - 0.01, xs + s, tail_device.bottom + 0.01)
        end
      end

      # Gate VBN below the tail, one poly bar to a contact on the track nearest
      # the last even strip that clears the odd strips' ties, or to the given
      # contact beyond the ring, below the tail or above one turned over
      left, = tail_device.finger(0)
      _, right = tail_device.finger(@tail["ng"] - 1)
      if vbn
        raise "#{@name}: the VBN contact at #{contact_x} um is not beyond the ring's side" if contact_x - 0.165 - SPACE < ring_right
        contact_y = over ? tail_device.top + 0.42 : vbn_y
        bar = over ? [tail_device.top + 0.15, contact_y + 0.15] : [contact_y - 0.15, tail_device.bottom - 0.15]
        raise "#{@name}: the VBN contact above the tail meets the ring" if over && contact_y + 0.145 + SPACE > ring_top - Quelm::RING
        cell.box(:gatpoly, left, bar[0], contact_x + 0.15, bar[1])
        cell.poly_contact(contact_x, contact_y)
        cell.via1(contact_x, contact_y)
        cell.landing(contact_x, contact_y)
        @vbn_contact = [contact_x, contact_y]
      else
        clear = (on_track(tail_device.strip(0))..on_track(tail_device.right)).select do |k|
          x.call(k) < ring_right - Quelm::RING - 0.30 && odd.all? { |o| (x.call(k) - o).abs >= 0.43 }
        end
        raise "#{@name}: no track under the tail clears its ties for VBN" if clear.empty?
        @vbn_track = clear.min_by { |k| (x.call(k) - tail_device.strip(last)).abs }
        cell.box(:gatpoly, left, vbn_y - 0.15, [x.call(@vbn_track) + 0.15, right].max, tail_device.bottom - 0.15)
        cell.poly_contact(x.call(@vbn_track), vbn_y)
        cell.via1(x.call(@vbn_track), vbn_y)
        cell.landing(x.call(@vbn_track), vbn_y)
        @vbn_contact = [x.call(@vbn_track), vbn_y]
      end

      # Lines below the devices, HOLD, TRACK and Q, and Q_N above them
      cell.box(:metal1, x.call(@track_jumper) - PAD, track_line, x.call(@clock_track_jumper) + PAD, track_line + LINE)
      cell.box(:metal1, x.call(@hold_1_jumper) - PAD, hold_line, x.call(@clock_hold_jumper) + PAD, hold_line + LINE)
      cell.box(:metal1, x.call(@hold_1_column) - s, q_line, @hold_2_riser + s, q_line + LINE)
      cell.box(:metal1, @hold_1_riser - s, q_n_line, x.call(@hold_2_column) + s, q_n_line + LINE)

      # Place the loads. Read the heads' depth and the pSD below the PCell's
      # origin, which grow with the bends.
      parameters = { "w" => "#{@load['w']}u", "l" => "#{@load['l']}u", "b" => @load["b"].to_s }
      resistor = cell.variant("rppd", parameters)
      heads = cell.extent(resistor, :metal1)
      psd_box = cell.extent(resistor, :psd)
      extblock_box = cell.extent(resistor, :extblock)
      body_right = cell.extent(resistor, :gatpoly)[2]
      body_top = cell.extent(resistor, :salblock)[3]
      head_width = @load["w"] - 0.04
      q_n_x = x.call(@q_n_track)
      q_n_route = q_n_x + 0.01 < @load_n_x + body_right - 0.02 - head_width
      head_space = q_n_route || head_width > 1.0 ? WIDE_SPACE : SPACE
      load_y = ring_top + [head_space - heads[1], -psd_box[1]].max
      head_bottom = load_y + heads[1]
      head_top = load_y + heads[3]
      raise "#{@name}: the loads reach #{format('%.3f', load_y + body_top)} um, above the #{limit} um allowed" if load_y + body_top > limit
      cell.place("rppd", parameters, @load_n_x, load_y)
      cell.place("rppd", parameters, @load_x, load_y)

      # Carry the ring's pSD up under the loads, where deep heads leave a gap to
      # the loads' pSD under pSD.b. The band covers the notches between heads too,
      # so that the loads' EXTBlock edges end inside pSD (EXTB.c).
      if load_y + psd_box[1] > ring_top - 0.001
        cell.box(:psd, @left - Quelm::PSD_ACTIV, ring_top - Quelm::RING, ring_right + Quelm::PSD_ACTIV, load_y + 0.03)
      end

      # Fill the gap between the loads with pSD, EXTBlock and SalBlock, which
      # would leave notches under pSD.b, EXTB.b and Sal.b
      gap_left = @load_n_x + body_right + 0.16
      gap_right = @load_x - 0.16
      cell.box(:psd, gap_left, load_y + psd_box[1], gap_right, load_y + psd_box[3])
      cell.box(:extblock, gap_left, load_y + extblock_box[1], gap_right, load_y + extblock_box[3])
      cell.box(:salblock, gap_left, load_y, gap_right, load_y + body_top)

      # Drop Q_N onto the left load's right head, along the head level where
      # wide loads put it right of Q_N's track
      head_n_right = @load_n_x + body_right - 0.02
      cell.box(:metal1, q_n_x - PAD, head_bottom, head_n_right, head_top) if q_n_route
      cell.via1(q_n_x, (head_bottom + head_top) / 2)

      # Join Q to the right load's left head, one track over
      route_y = head_top + head_space + PAD
      cell.box(:metal1, x.call(@q_track) - PAD, route_y - PAD, @load_x + 0.02 + head_width, route_y + PAD)
      cell.box(:metal1, @load_x + 0.02, head_bottom, @load_x + 0.02 + head_width, route_y + PAD)
      cell.via1(x.call(@q_track), route_y)

      # Tie the outer heads up to VDD over the load bodies
      cell.box(:metal1, @load_n_x + 0.02, head_bottom, @load_n_x + 0.02 + head_width, Quelm::HEIGHT)
      cell.box(:metal1, @load_x + body_right - 0.02 - head_width, head_bottom, @load_x + body_right - 0.02, Quelm::HEIGHT)

      # Metal2 of each net, each pair's two drawn over the same span
      stripes = {
        "D" => [@d_column, [track_fingers[0]]],
        "D_N" => [@d_n_column, [track_fingers[0], track_fingers[3]]],
        "Q_N" => [@q_n_track, [route_y]],
        "Q" => [@q_track, [route_y]],
        "GATE" => [@gate_column, []],
        "GATE_N" => [@gate_n_column, [clock_fingers[0], clock_fingers[3]]],
        "VBN" => [@vbn_track, []],
      }
      stripes.delete("VBN") if vbn
      stripes.each do |key, (track, ends)|
        net = nets.fetch(key)
        ends += reach.fetch(key, [])
        pins.include?(key) ? cell.pin_stripe(net, track, ends) : cell.stripe(track, ends)
      end
      @tracks["VBN"] = @vbn_track

      # Non-pin jumpers
      [@hold_1_jumper, @hold_2_jumper, @track_jumper, @clock_track_jumper, @clock_hold_jumper].each { |k| cell.jumper(k) }
      self
    end

    # Turned gates, one contact per finger in a column left of the device.
    # Returns the fingers' centres.
    def contact(device, column_x)
      (0...device.ng).map do |i|
        bottom, top_edge = device.finger(i)
        @cell.box(:gatpoly, column_x, bottom, device.left, top_edge)
        @cell.poly_contact(column_x, (bottom + top_edge) / 2)
        (bottom + top_edge) / 2
      end
    end
  end
end
