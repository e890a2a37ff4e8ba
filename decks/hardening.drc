# values arrive as -rd variables from yarrow-deck drc; each measured value is written into the marker
# database as a "key=value" string on the item of the shape it describes

def required(name)
  value = eval("$#{name}")
  raise "hardening deck: variable #{name} is not given (-rd #{name}=...)" if value.nil? || value.to_s.empty?
  value.to_s
end

def positive(name)
  text = required(name)
  value = Float(text) rescue raise("hardening deck: #{name}=#{text} is not a number")
  raise "hardening deck: #{name}=#{text} is not positive" unless value > 0
  value
end

def add_item(rdb, cell, category, shape, values)
  item = rdb.create_item(cell.rdb_id, category.rdb_id)
  item.add_value(shape) if shape
  values.each { |key, value| item.add_value("#{key}=#{value}") }
  item
end

def um(value, dbu)
  format("%.4f", value * dbu)
end

def holds(outer, inner)
  box = outer.bbox
  box.contains?(inner.bbox.p1) && box.contains?(inner.bbox.p2) &&
    RBA::Region.new(inner).not(RBA::Region.new(outer)).is_empty?
end

def box_gap(first, second)
  dx = [first.left - second.right, 0, second.left - first.right].max
  dy = [first.bottom - second.top, 0, second.bottom - first.top].max
  Math.sqrt(dx * dx + dy * dy)
end

# EdgePair#distance rounds to whole database units, which can pass a pair a fraction of a unit short
def segment_point(edge, x, y)
  dx = edge.dx.to_f
  dy = edge.dy.to_f
  length = dx * dx + dy * dy
  t = length > 0 ? (((x - edge.p1.x) * dx + (y - edge.p1.y) * dy) / length).clamp(0.0, 1.0) : 0.0
  Math.hypot(edge.p1.x + t * dx - x, edge.p1.y + t * dy - y)
end

def exact_distance(edge_pair)
  first, second = edge_pair.first, edge_pair.second
  return 0.0 if first.intersects?(second)
  [first.p1, first.p2].map { |point| segment_point(second, point.x, point.y) }.concat(
    [second.p1, second.p2].map { |point| segment_point(first, point.x, point.y) }).min
end

def point_distance(point, box)
  dx = [box.left - point.x, 0, point.x - box.right].max
  dy = [box.bottom - point.y, 0, point.y - box.top].max
  Math.sqrt(dx * dx + dy * dy)
end

# a tap as the boxes that tile it, so that its grown shape is a union of rounded boxes
def boxes_of(polygon)
  polygon.decompose_trapezoids.map do |piece|
    box = piece.bbox
    raise "hardening deck: tap at #{box} is not Manhattan" unless piece.num_points == 4 && piece.area == box.area
    box
  end
end

def rounded(box, radius, sides)
  quarter = sides / 4
  corners = [[box.right, box.top], [box.left, box.top], [box.left, box.bottom], [box.right, box.bottom]]
  points = []
  corners.each_with_index do |(x, y), turn|
    (0..quarter).each do |step|
      angle = Math::PI / 2 * (turn + step.to_f / quarter)
      points << RBA::Point.new(x + (radius * Math.cos(angle)).round, y + (radius * Math.sin(angle)).round)
    end
  end
  RBA::Polygon.new(points)
end

# the discs are drawn at a tenth of the database unit, inscribed and 0.01 nm small, so each lies
# inside the true disc: a diffusion that passes is within the limit, and one at most 0.06 nm inside
# it may fail
SIDES = 1024
SCALE = 10

def uncovered(polygon, boxes, distance)
  magnify = RBA::ICplxTrans.new(SCALE)
  radius = distance * SCALE - 0.1
  cover = RBA::Region.new
  boxes.each { |box| cover.insert(rounded(box.transformed(magnify), radius, SIDES)) }
  RBA::Region.new(polygon.transformed(magnify)).not(cover)
end

# least growth of the taps that covers the diffusion, bisected between a corner bound and a
# single-tap bound
def farthest(polygon, boxes)
  corners = polygon.each_point_hull.to_a
  low = corners.map { |point| boxes.map { |box| point_distance(point, box) }.min }.max
  high = boxes.map { |box| corners.map { |point| point_distance(point, box) }.max }.min
  boxes = boxes.select { |box| box_gap(box, polygon.bbox) <= high }
  while high - low > 0.05
    middle = (low + high) / 2
    if uncovered(polygon, boxes, middle).is_empty?
      high = middle
    else
      low = middle
    end
  end
  high
end

input_path = required("input")
top_name = required("topcell")
report_path = required("report")
pair_limit_um = positive("pair_spacing_um")
tap_limit_um = positive("tap_distance_um")
cell_class = ($cell_class || "").to_s
unless ["", "plain", "ring", "interleaved"].include?(cell_class)
  raise "hardening deck: cell_class=#{cell_class} is not plain, ring or interleaved"
end
declared = ($pairs || "").to_s.split(";").map(&:strip).reject(&:empty?).map do |pair|
  nets = pair.split
  raise "hardening deck: pair '#{pair}' does not name two nets" unless nets.size == 2
  nets
end

source(input_path, top_name)
deep
verbose(false)

dbu = source.layout.dbu
tap_limit = (tap_limit_um / dbu).round

activ = input(1, 0)
gatpoly = input(5, 0)
cont = input(6, 0)
metal1 = input(8, 0)
metal1_text = labels(8, 25)
metal2 = input(10, 0)
psd = input(14, 0)
via1 = input(19, 0)
nwell = input(31, 0)

# devices and taps
nactiv = activ.not(psd)
pactiv = activ.and(psd)
gate = gatpoly.and(activ)
nmos_activ = nactiv.not(nwell).interacting(gate)
pmos_activ = pactiv.and(nwell).interacting(gate)
ntap = nactiv.and(nwell).not_interacting(gate)
ptap = pactiv.not(nwell).not_interacting(gate)

# nets: diffusion cut at the gates, poly only through contacts
sd = activ.not(gatpoly)
connect(sd, cont)
connect(gatpoly, cont)
connect(cont, metal1)
connect(metal1, via1)
connect(via1, metal2)
connect(metal1, metal1_text)

rdb = RBA::ReportDatabase.new("hardening")
rdb.top_cell_name = top_name
rdb.original_file = input_path
rdb_cell = rdb.create_cell(top_name)
categories = {}
["pairs", "rings", "taps", "notes"].each { |name| categories[name] = rdb.create_category(name) }
limit_text = { "pairs" => format("%.4f", pair_limit_um), "taps" => format("%.4f", tap_limit_um) }

# pairs
if declared.empty?
  add_item(rdb, rdb_cell, categories["notes"], nil, "check" => "pairs", "note" => "no declared pairs")
else
  circuit = l2n_data.netlist.circuit_by_name(top_name)
  raise "hardening deck: no circuit for cell #{top_name}" unless circuit
  declared.each do |first, second|
    regions = [first, second].map do |name|
      net = circuit.net_by_name(name)
      raise "hardening deck: net #{name} has no Metal1 label in cell #{top_name}" unless net
      shapes = l2n_data.shapes_of_net(net, sd.data, true)
      raise "hardening deck: net #{name} has no source or drain diffusion in cell #{top_name}" if shapes.is_empty?
      shapes.merged
    end
    unless regions[0].interacting(regions[1]).is_empty?
      raise "hardening deck: nets #{first} and #{second} share diffusion in cell #{top_name}"
    end
    nearest = nil
    least = nil
    regions[0].separation_check(regions[1], 1_000_000_000, false, RBA::Region::Euclidian).each do |edge_pair|
      distance = exact_distance(edge_pair)
      nearest, least = edge_pair, distance if least.nil? || distance < least
    end
    raise "hardening deck: no distance found between #{first} and #{second} in cell #{top_name}" unless nearest
    verdict = if cell_class != "interleaved"
      "not judged: class #{cell_class.empty? ? 'none' : cell_class}"
    elsif least >= pair_limit_um / dbu
      "pass"
    else
      "fail"
    end
    add_item(rdb, rdb_cell, categories["pairs"], nearest.to_dtype(dbu),
             "nets" => "#{first} #{second}", "distance_um" => format("%.7f", least * dbu),
             "limit_um" => limit_text["pairs"], "verdict" => verdict)
  end
end

# flat views of devices, wells and taps
devices = []
nmos_activ.data.dup.flatten.merged.each { |polygon| devices << ["nmos", polygon] }
pmos_activ.data.dup.flatten.merged.each { |polygon| devices << ["pmos", polygon] }
devices.sort_by! { |kind, polygon| [polygon.bbox.left, polygon.bbox.bottom, kind] }
wells = nwell.data.dup.flatten.merged.each.to_a
ntaps = ntap.data.dup.flatten.merged.each.to_a
ptaps = ptap.data.dup.flatten.merged.each.to_a
tap_boxes = {}
(ntaps + ptaps).each { |tap| tap_boxes[tap] = boxes_of(tap) }
tap_wells = ntaps.map { |tap| wells.index { |well| holds(well, tap) } }

# rings
ring_holes = {
  "ptap" => RBA::Region.new(ptaps.select { |tap| tap.holes > 0 }).holes,
  "ntap" => RBA::Region.new(ntaps.select { |tap| tap.holes > 0 }).holes,
}
devices.each do |kind, polygon|
  own = kind == "nmos" ? "ptap" : "ntap"
  other = own == "ptap" ? "ntap" : "ptap"
  device = RBA::Region.new(polygon)
  closed = !device.inside(ring_holes[own]).is_empty?
  state = if closed
    "inside a closed #{own} ring"
  elsif !device.inside(ring_holes[other]).is_empty?
    "inside a closed #{other} ring only"
  else
    "in no closed #{own} ring"
  end
  verdict = if !["ring", "interleaved"].include?(cell_class)
    "not judged: not a ring cell"
  else
    closed ? "pass" : "fail"
  end
  add_item(rdb, rdb_cell, categories["rings"], polygon.to_dtype(dbu),
           "device" => kind, "state" => state, "verdict" => verdict)
end

# taps: growth by the limit within the device's own well
if devices.empty?
  add_item(rdb, rdb_cell, categories["notes"], nil, "check" => "taps", "note" => "holds no transistor")
elsif ntaps.empty? && ptaps.empty?
  add_item(rdb, rdb_cell, categories["notes"], nil, "check" => "taps",
           "note" => "holds no tap, judged in the check rows")
else
  devices.each do |kind, polygon|
    taps = if kind == "nmos"
      ptaps
    else
      well = wells.index { |candidate| holds(candidate, polygon) }
      ntaps.each_index.select { |index| !well.nil? && tap_wells[index] == well }.map { |index| ntaps[index] }
    end
    if taps.empty?
      add_item(rdb, rdb_cell, categories["taps"], polygon.to_dtype(dbu),
               "device" => kind, "farthest_um" => "none", "limit_um" => limit_text["taps"],
               "verdict" => "fail", "why" => "no #{kind == 'nmos' ? 'ptap' : 'ntap'} in its well")
      next
    end
    boxes = taps.flat_map { |tap| tap_boxes[tap] }
    outside = uncovered(polygon, boxes.select { |box| box_gap(box, polygon.bbox) <= tap_limit }, tap_limit)
    distance = farthest(polygon, boxes)
    if outside.is_empty? ? distance > tap_limit + 1 : distance < tap_limit - 1
      raise "hardening deck: the taps flag and the farthest distance #{um(distance, dbu)} um disagree at #{polygon.bbox}"
    end
    item = add_item(rdb, rdb_cell, categories["taps"], polygon.to_dtype(dbu),
                    "device" => kind, "farthest_um" => um(distance, dbu),
                    "limit_um" => limit_text["taps"], "verdict" => outside.is_empty? ? "pass" : "fail")
    outside.each { |piece| item.add_value(piece.to_dtype(dbu / SCALE)) }
  end
end

rdb.save(report_path)
