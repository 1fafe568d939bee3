<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>idle_spacer hardening rules</description>
 <category>drc</category>
 <interpreter>dsl</interpreter>
 <dsl-interpreter-name>drc-dsl-xml</dsl-interpreter-name>
 <text><![CDATA[
# RULE TABLE
# Only the two sections read here are parsed. The make target has already read
# the whole table with a TOML parser, so a garbled table never gets this far.
table_path = $rules or raise "no rule table given (-rd rules=...)"
table = File.read(table_path)

def section(table, path, name)
  found = table.match(/^\[#{Regexp.escape(name)}\][ \t]*\n((?:(?!^\[).*\n?)*)/)
  found or raise "#{path}: no section [#{name}]"
  found[1]
end

def number(table, path, name)
  value = section(table, path, name)[/^value\s*=\s*([0-9.]+)\s*$/, 1]
  value or raise "#{path}: [#{name}] has no numeric value"
  value.to_f
end

def layer_of(table, path, name)
  layers = section(table, path, "layers")
  found = layers.match(/^#{Regexp.escape(name)}\s*=\s*\[\s*(\d+)\s*,\s*(\d+)\s*\]/)
  found or raise "#{path}: no layer #{name} in [layers]"
  [found[1].to_i, found[2].to_i]
end

ring_width = number(table, table_path, "hardening.ring_width")
drain_spacing = number(table, table_path, "hardening.drain_spacing")
copy_spacing = number(table, table_path, "hardening.copy_spacing")
%w(ring_nmos ring_pmos).each { |name| section(table, table_path, "hardening.#{name}") }

# LAYERS
source($input)
report("idle_spacer hardening rules", $report)
activ = input(*layer_of(table, table_path, "Activ"))
poly = input(*layer_of(table, table_path, "GatPoly"))
cont = input(*layer_of(table, table_path, "Cont"))
metal1 = input(*layer_of(table, table_path, "Metal1"))
psd = input(*layer_of(table, table_path, "pSD"))
nwell = input(*layer_of(table, table_path, "NWell"))
texts = labels(*layer_of(table, table_path, "Metal1_label"))

gate = activ & poly
ngate = gate - nwell
pgate = gate & nwell
ptap = (activ - nwell) & psd
ntap = (activ & nwell) - psd
drain = ((activ - nwell - psd) + (activ & nwell & psd)) - poly

# RINGS
# A ring counts only if it is contacted, and a gate counts as held only if it
# lies in one of its holes and touches no tap Activ at all.
ptap_holes = ptap.interacting(cont).holes
ntap_holes = ntap.interacting(cont).holes
(ngate.not_inside(ptap_holes) | ngate.interacting(ptap)).output("HR.RING.n",
  "NMOS gate not in a hole of a closed, contacted ptap ring")
(pgate.not_inside(ntap_holes) | pgate.interacting(ntap)).output("HR.RING.p",
  "PMOS gate not in a hole of a closed, contacted ntap ring")
(ptap.width(ring_width.um) + ntap.width(ring_width.um)).output("HR.RING.w",
  "tap ring Activ narrower than #{ring_width} um")

# HALVES
# A half is a column of ring holes that overlap in x: one ptap ring and the
# ntap ring above it. Its side is the suffix of the output labels inside the
# column, where an output is Metal1 that contacts a drain. A hole that
# overlaps several columns joins them into one. A placed block has many rows,
# so there the halves are judged cell by cell and not here.
holes = $groups ? [] : (ptap_holes + ntap_holes).data.each.to_a
columns = []
holes.each do |hole|
  box = hole.bbox
  overlapped = columns.select { |c| c[:box].left < box.right && c[:box].right > box.left }
  columns -= overlapped
  joined = { box: box, holes: [hole], sides: [] }
  overlapped.each do |column|
    joined[:box] += column[:box]
    joined[:holes] += column[:holes]
  end
  columns << joined
end

outputs = metal1.interacting(cont & drain).data.each.to_a
texts.data.each do |text|
  side = text.string[/_(T|F)\z/, 1] or next
  point = text.position
  next unless outputs.any? { |shape| shape.inside?(point) }
  column = columns.find { |c| c[:box].contains?(point) }
  column[:sides] << side if column
end

unlabelled = polygon_layer
true_holes = polygon_layer
false_holes = polygon_layer
if columns.any? { |c| !c[:sides].empty? }
  columns.each do |column|
    sides = column[:sides].uniq
    if sides.size != 1
      unlabelled.insert(column[:box].to_dtype(dbu))
      next
    end
    target = sides == ["T"] ? true_holes : false_holes
    column[:holes].each { |hole| target.insert(hole.to_dtype(dbu)) }
  end
end
unlabelled.output("HR.DRAIN.half",
  "a half of a dual-rail cell with no output label (*_T or *_F), or with both")

# DRAINS
drain_markers = (drain & true_holes).separation(drain & false_holes, drain_spacing.um)

# BLOCK
# The group list names the rows of each group (copy_a, joins, copy_b) and the
# rail pairs made of two cells. Each placed cell carries its instance name in
# GDS property 1. HR.DRAIN holds between the drains of the two cells of a
# pair and HR.COPY between the Activ of any two groups.
# Separation does not flag shapes that overlap, so overlaps are flagged apart.
copy_markers = polygon_layer.separation(polygon_layer, copy_spacing.um)
drain_overlaps, copy_overlaps = polygon_layer, polygon_layer
if $groups
  rows, pairs = [], []
  File.read($groups).each_line do |line|
    words = line.sub(/#.*/, "").split
    rows << [words[1], words[2..-1]] if words[0] == "row"
    pairs << words[1, 2] if words[0] == "pair"
  end
  layout, top = source.layout, source.cell_obj
  placed = {}
  top.each_inst do |instance|
    name = instance.property(1)
    placed[name.to_s] = instance unless name.nil?
  end
  missing = (rows.flat_map { |_, names| names } + pairs.flatten).uniq - placed.keys
  missing.empty? or raise "#{$groups}: #{missing.join(', ')} not in the GDS #{$input}"

  spec = lambda { |name| RBA::LayerInfo.new(*layer_of(table, table_path, name)) }
  shapes_of = lambda do |instance, name|
    index = layout.find_layer(spec.call(name))
    found = RBA::Region.new
    found.insert(RBA::Region.new(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)) if index
    found
  end
  as_layer = lambda do |region|
    made = polygon_layer
    made.data.insert(region)
    made
  end
  drain_of = lambda do |instance|
    activ_here, well = shapes_of.call(instance, "Activ"), shapes_of.call(instance, "NWell")
    implant = shapes_of.call(instance, "pSD")
    ((activ_here - well - implant) + (activ_here & well & implant)) - shapes_of.call(instance, "GatPoly")
  end
  least = lambda do |first, second, limit|
    return 0.0 unless (first & second).is_empty?
    found = first.separation_check(second, (limit / dbu).round, true, RBA::Region::Euclidian, nil, nil, nil, false)
    found.each.map { |pair| pair.distance * dbu }.min
  end

  pairs.each do |first, second|
    drains = [first, second].map { |name| as_layer.call(drain_of.call(placed[name])) }
    drain_markers += drains[0].separation(drains[1], drain_spacing.um)
    drain_overlaps += drains[0] & drains[1]
    drains.map!(&:data)
    gap = least.call(drains[0], drains[1], 3 * drain_spacing)
    puts "least HR.DRAIN #{first} #{second} #{gap ? '%.3f' % gap : 'none'} #{3 * drain_spacing}"
  end

  groups = {}
  rows.each do |group, names|
    groups[group] ||= RBA::Region.new
    names.each { |name| groups[group].insert(shapes_of.call(placed[name], "Activ")) }
  end
  groups.keys.combination(2).each do |first, second|
    layers = [first, second].map { |group| as_layer.call(groups[group]) }
    copy_markers += layers[0].separation(layers[1], copy_spacing.um)
    copy_overlaps += layers[0] & layers[1]
    gap = least.call(groups[first], groups[second], 3 * copy_spacing)
    puts "least HR.COPY #{first} #{second} #{gap ? '%.3f' % gap : 'none'} #{3 * copy_spacing}"
  end
end

drain_markers.output("HR.DRAIN", "drains of the true and false halves closer than #{drain_spacing} um")
drain_overlaps.output("HR.DRAIN", "drains of the true and false halves that overlap")
copy_markers.output("HR.COPY", "Activ of two groups of a duplicated block closer than #{copy_spacing} um")
copy_overlaps.output("HR.COPY", "Activ of two groups of a duplicated block that overlap")

puts "hardening deck finished: #{columns.size} halves"
]]></text>
</klayout-macro>
