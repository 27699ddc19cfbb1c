# rules/guardring.drc: the project's guard-ring rule (KLayout DRC, Ruby).
#
#   klayout -b -r rules/guardring.drc -rd gds=PATH [-rd cell=NAME]
#
# The cell (NAME, or the GDS's only top cell; more than one top cell without NAME fails) passes
# when all of these hold:
#   1. ring: one closed ring of Activ (1/0) in pSD (14/0). Of the Activ-and-pSD shapes that have
#      a hole, the one with the largest outline (hull) is the ring; its hole that holds the most
#      devices is the ring's inside.
#   2. devices: every device of the cell lies in that one hole. A device is an npn (TRANS 26/0, the
#      kit's npn marker; an EmWind 33/0 or EmWiHV 156/0 outside TRANS counts too), a resistor
#      (GatPoly 5/0 touching PolyRes 128/0 or RES 24/0, with the marker) or a MOS (GatPoly over
#      Activ, not a resistor). The npn13G2 PCell carries its own p+ ring and pl::diffpair merges
#      those rings into one shape with a hole per device: with more than one device such a shape
#      holds them in separate holes, so it does not pass as the ring.
#   3. nothing else outside: no Activ, GatPoly or pSD lies outside the ring's outline, except the
#      ring's own pSD. Shapes within 1 um of a device already reported outside, and an
#      Activ-in-pSD shape with no hole that spans the ring (a ring cut open, reported as such),
#      are not listed again.
#   4. contacts: a contact (Cont 6/0) counts when it lies inside the ring's Activ and inside Metal1
#      (8/0 or 8/2). Criterion: every point of the ring's Activ-in-pSD lies within 1.0 um, in x and
#      in y (a square window), of a counted contact on VSS. So a stretch of the ring may go
#      without contacts for at most 2.0 um.
#   5. VSS: each counted contact's Metal1 connects, through Metal1..TopMetal2 and their vias, to a
#      metal shape that holds a text "VSS" in the top cell itself (layer purpose 25 or 2 of that
#      metal: 8/25, 10/25, 30/25, ...). Poly and diffusion are not taken as wires.
# Output: each failure prints one line "guardring: FAIL <cell>: <what>" and the run exits 1. A
# missing GDS, a file that is not a readable GDSII stream, no top cell, or a cell name not in the
# GDS print one line "guardring: FAIL <what>" and exit 1 before any check. A pass prints one line
# "guardring: PASS ..." and exits 0. Coordinates are in um, in the top cell's frame.

reach_um = 1.0      # criterion 4: the largest distance, in x and in y, from a point of the ring to a contact
stray_um = 1.0      # criterion 3: shapes this close to an outside device belong to that device
max_lines = 5       # lines per kind of failure; the rest are counted

$stdout.sync = true
fail_now = lambda do |what|
  puts "guardring: FAIL #{what}"
  $stdout.flush
  exit(1)
end

# ---- the file and the cell ----
gds = $gds.to_s
fail_now.call("no GDS given: run with -rd gds=PATH") if gds.empty?
fail_now.call("GDS missing: #{gds}") unless File.file?(gds)
head = begin
  File.binread(gds, 4)
rescue StandardError
  nil
end
# a GDSII stream starts with its HEADER record (length 6, type 0x00, data type 0x02)
unless head == "\x00\x06\x00\x02".b
  fail_now.call("GDS unreadable: #{gds} is not a GDSII stream (no HEADER record)")
end
ly = RBA::Layout.new
begin
  ly.read(gds)
rescue StandardError => e
  fail_now.call("GDS unreadable: #{gds}: #{e.message.lines.first.to_s.strip}")
end
cname = $cell.to_s
if cname.empty?
  tops = ly.top_cells
  fail_now.call("no top cell in #{gds}") if tops.empty?
  if tops.size > 1
    fail_now.call("more than one top cell in #{gds} (#{tops.map(&:name).join(', ')}): name one with -rd cell=NAME")
  end
  top = tops[0]
else
  top = ly.cell(cname)
  fail_now.call("no top cell: cell #{cname} is not in #{gds}") unless top
end
cname = top.name

source(ly, cname)
dbu = ly.dbu
um = lambda { |v| format('%.3f', v * dbu) }
at = lambda { |box| "#{um.call(box.center.x)},#{um.call(box.center.y)}" }
box_um = lambda { |b| "(#{um.call(b.left)},#{um.call(b.bottom)};#{um.call(b.right)},#{um.call(b.top)})" }
layer = lambda { |*ld| input(*ld).data.dup }
problems = []
add_lines = lambda do |lines|
  lines.first(max_lines).each { |l| problems << l }
  problems << "#{lines.size - max_lines} more like the line above" if lines.size > max_lines
end

activ = layer.call(1, 0).merged
psd = layer.call(14, 0).merged
gatpoly = layer.call(5, 0).merged

# ---- devices ----
trans = layer.call(26, 0).merged
emw = (layer.call(33, 0) + layer.call(156, 0)).merged
res_mk = (layer.call(128, 0) + layer.call(24, 0)).merged
tgate = (gatpoly & activ) - res_mk
devices = []
(trans + emw.not_interacting(trans)).merged.each { |p| devices << ["npn (TRANS 26/0)", p] }
(gatpoly.interacting(res_mk) + res_mk).merged.each { |p| devices << ["resistor (GatPoly under PolyRes 128/0)", p] }
(gatpoly.not_interacting(res_mk).interacting(tgate) + tgate).merged.each { |p| devices << ["MOS (GatPoly over Activ)", p] }
ndev = devices.size

# ---- 1. the ring ----
ptap = (activ & psd).merged
rings = ptap.each.select { |p| p.holes > 0 }
if rings.empty?
  fail_now.call("#{cname}: no closed ring: no shape of Activ (1/0) in pSD (14/0) has a hole")
end
hull_of = lambda { |p| RBA::Region.new(p).hulls }
ring = rings.max_by { |p| hull_of.call(p).area }
ring_r = RBA::Region.new(ring)
hull_r = hull_of.call(ring)
holes = RBA::Region.new(ring).holes.each.map { |h| RBA::Region.new(h) }
dev_r = devices.map { |_, p| RBA::Region.new(p) }
# for each device, the index of the ring's hole it lies in (nil: none)
where = dev_r.map { |d| holes.index { |h| !d.inside(h).is_empty? } }
counts = holes.each_index.map { |i| where.count(i) }
best = holes.each_index.max_by { |i| [counts[i], holes[i].area] }
in_hole = counts[best]

# an Activ-in-pSD shape with no hole whose outline spans the ring's: a ring cut open
opened = ptap.each.select { |p| p.holes == 0 && ring.bbox.inside?(p.bbox) }
opened.each do |p|
  problems << "#{cname}: no closed ring: the Activ-in-pSD shape #{box_um.call(p.bbox)} goes round " \
              "the devices' area but has no hole (a gap cuts it)"
end
opened_r = RBA::Region.new
opened.each { |p| opened_r.insert(p) }

# ---- 2. devices in the one hole ----
if in_hole < ndev && where.any? { |w| w && w != best }
  others = where.compact.uniq.size - 1
  problems << "#{cname}: no closed ring around all devices: the outermost Activ-in-pSD ring " \
              "#{box_um.call(ring.bbox)} holds #{in_hole} of #{ndev} devices in one hole and others " \
              "in #{others} other hole#{others == 1 ? '' : 's'} of its own (a device's own ring is no guard ring)"
end
outside = devices.each_index.select { |i| where[i].nil? }
add_lines.call(outside.map { |i| "#{cname}: device outside the ring: #{devices[i][0]} at #{at.call(devices[i][1].bbox)}" })

# ---- 3. nothing else outside the ring ----
near_out = RBA::Region.new
outside.each { |i| near_out += dev_r[i] }
near_out = near_out.sized((stray_um / dbu).round)
stray = []
[["Activ (1/0)", activ], ["GatPoly (5/0)", gatpoly], ["pSD (14/0)", psd.not_interacting(ring_r)]].each do |name, reg|
  (reg - hull_r).merged.not_interacting(near_out).not_interacting(opened_r).each do |p|
    stray << "#{cname}: #{name} outside the ring: #{box_um.call(p.bbox)}"
  end
end
add_lines.call(stray)

# ---- 4. and 5. contacts under Metal1 on VSS ----
cont = layer.call(6, 0)
metals = [8, 10, 30, 50, 67, 126, 134]      # Metal1..Metal5, TopMetal1, TopMetal2
vias = [19, 29, 49, 66, 125, 133]           # Via1..Via4, TopVia1, TopVia2: between metals i and i+1
mreg = metals.map { |l| (layer.call(l, 0) + layer.call(l, 2)).merged }
vreg = vias.map { |l| layer.call(l, 0) }
counted = cont.inside(ring_r).inside(mreg[0])
if counted.is_empty?
  problems << "#{cname}: ring not contacted: no contact (Cont 6/0) lies in the ring's Activ under Metal1 (8/0)"
else
  # the VSS net: metal shapes holding a VSS text of the top cell, grown through the vias
  net = metals.map do |l|
    marks = RBA::Region.new
    [25, 2].each do |purpose|
      li = ly.find_layer(l, purpose)
      next unless li
      top.shapes(li).each do |s|
        next unless s.is_text? && s.text_string.strip.casecmp('VSS').zero?
        pt = s.text_trans.disp
        marks.insert(RBA::Box.new(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
      end
    end
    marks
  end
  net = net.each_index.map { |i| mreg[i].interacting(net[i]) }
  labelled = net.any? { |n| !n.is_empty? }
  loop do
    before = net.map(&:count)
    vias.each_index do |i|
      net[i + 1] = (net[i + 1] + mreg[i + 1].interacting(vreg[i].interacting(net[i]))).merged
      net[i] = (net[i] + mreg[i].interacting(vreg[i].interacting(net[i + 1]))).merged
    end
    break if net.map(&:count) == before
  end
  on_vss = counted.interacting(net[0])
  if !labelled
    problems << "#{cname}: ring not on VSS: no metal shape of the top cell holds a VSS label"
  elsif on_vss.is_empty?
    problems << "#{cname}: ring not on VSS: the ring's Metal1 does not connect to a shape labelled VSS"
  else
    off = mreg[0].interacting(counted.not_interacting(net[0]))
    add_lines.call(off.each.map { |p| "#{cname}: ring not on VSS: ring Metal1 at #{at.call(p.bbox)} does not connect to a shape labelled VSS" })
  end
  unless on_vss.is_empty?
    reach = (reach_um / dbu).round
    far = (ring_r - on_vss.sized(reach, reach, 2)).merged
    add_lines.call(far.each.map { |p| "#{cname}: ring not contacted along it: the ring's part #{box_um.call(p.bbox)} is farther than #{reach_um} um (in x or y) from a contact under Metal1 on VSS" })
  end
end

if problems.empty?
  kinds = devices.map(&:first).tally.map { |k, n| "#{n} #{k.split(' ').first}" }.join(', ')
  puts "guardring: PASS #{cname}: one closed ring #{box_um.call(ring.bbox)} on VSS, contacts within #{reach_um} um, " \
       "#{ndev} devices in its hole#{kinds.empty? ? '' : " (#{kinds})"}"
  $stdout.flush
  exit(0)
end
problems.each { |l| puts "guardring: FAIL #{l}" }
$stdout.flush
exit(1)
