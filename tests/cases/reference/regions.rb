# CI reference run, part 2 of 4: KLayout region operations of the kind the
# kit's DRC and LVS decks run, on a fixed generated layout.  Fixed: never
# edited (docs/ci.md, "The reference run").
ly = RBA::Layout.new
ly.dbu = 0.001
top = ly.create_cell("REF")
a = ly.layer(1, 0)
b = ly.layer(2, 0)
# A 110 x 110 grid of boxes whose sizes follow a fixed integer sequence.
n = 110
(0...n).each do |i|
  (0...n).each do |j|
    k = (i * 7919 + j * 104729) % 97
    x = i * 1000
    y = j * 1000
    top.shapes(a).insert(RBA::Box.new(x, y, x + 400 + k * 4, y + 300 + k * 5))
    top.shapes(b).insert(RBA::Box.new(x + 200, y + 100, x + 700 + k * 2, y + 500))
  end
end
ra = RBA::Region.new(top.begin_shapes_rec(a))
rb = RBA::Region.new(top.begin_shapes_rec(b))
both = ra & rb
either = (ra + rb).merged
only_a = ra - rb
grown = either.sized(60)
narrow = only_a.width_check(150).count
close = ra.space_check(620).count
enc = rb.enclosing_check(ra, 50).count
puts "reference regions #{both.count} #{either.count} #{only_a.count} #{grown.count} #{narrow} #{close} #{enc}"
