# Latch-up reach: every part of N+ active outside an n-well within 20 um of a substrate tie (LU.b)

source($input, $top_cell)
report("latchup", $report)

reach = 20.0
sides = 128

activ = input(1, 0)
psd = input(14, 0)
nwell = input(31, 0)

nplus = activ.not(psd).not(nwell)
ties = activ.and(psd).not(nwell)

# The reach is a polygon inscribed in a 20 um circle, so it errs short by at most
# 20 um x (1 - cos(pi / 128)), about 6 nm, and never lets a far device pass.
circle = (0...sides).map do |i|
  angle = 2 * Math::PI * i / sides
  RBA::Point.new((reach * Math.cos(angle) / 0.001).round, (reach * Math.sin(angle) / 0.001).round)
end
near = ties.data.minkowski_sum(RBA::Polygon.new(circle))
far = DRC::DRCLayer::new(self, nplus.data - near)

far.output("LU.b", "N+ active outside an n-well further than 20 um from a substrate tie")
