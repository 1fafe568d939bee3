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
# column, where an output is Metal1 that contacts a drain.
holes = (ptap_holes + ntap_holes).data.each.to_a
columns = []
holes.each do |hole|
  box = hole.bbox
  column = columns.find { |c| c[:box].left < box.right && c[:box].right > box.left }
  if column
    column[:box] += box
    column[:holes] << hole
  else
    columns << { box: box, holes: [hole], sides: [] }
  end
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
(drain & true_holes).separation(drain & false_holes, drain_spacing.um).output("HR.DRAIN",
  "drains of the true and false halves closer than #{drain_spacing} um")

puts "hardening deck finished: #{columns.size} halves"
]]></text>
</klayout-macro>
