# Space beside wide lines on Metal1 to Metal5 and TopMetal2

source($input, $top_cell)
report("wide_space", $report)
deep

# Flags an edge of any shape that faces a part of a line wider than width, closer than
# space, over a parallel run longer than run (all in um).
def beside_wide(metal, width, space, run, name, about)
  wide = metal.sized(-width / 2.0).sized(width / 2.0)
  metal.sep(wide, space.um, projection, projection_limits(run.um + 0.001.um, nil)).output(name, about)
end

metals = { "M1" => input(8, 0), "M2" => input(10, 0), "M3" => input(30, 0),
           "M4" => input(50, 0), "M5" => input(67, 0) }

metals.each do |name, metal|
  width = name == "M1" ? 0.3 : 0.39
  space = name == "M1" ? 0.22 : 0.24
  beside_wide(metal, width, space, 1.0, "#{name}.wide",
              "#{name} space under #{space} um beside a line wider than #{width} um, run over 1 um")
  beside_wide(metal, 10.0, 0.6, 10.0, "#{name}.wide10",
              "#{name} space under 0.6 um beside a line wider than 10 um, run over 10 um")
end

beside_wide(input(134, 0), 5.0, 5.0, 50.0, "TM2.wide",
            "TopMetal2 space under 5 um beside a line wider than 5 um, run over 50 um")
