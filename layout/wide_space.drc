# Space beside wide metal: the kit's rules M1.e, M1.f and Mn.e, Mn.f on Metal2 to Metal5,
# with the values of the kit's own rule table. The kit's KLayout deck, which signoff drc
# runs, checks each of them as a shielded separation between the metal and its wide part.
# A wide line lies in both, so its own edge shields every space to it from another wide
# line, and the deck reports only a narrow line beside a wide one. Here the separation is
# transparent, which reports both. signoff/pending holds the row of this fault of the kit's
# deck (drc_space_beside_wide_metal).
#
#   klayout -b -r layout/wide_space.drc -rd gds=GDS -rd cell=CELL -rd report=LYRDB
#
# Prints one line a rule with its count of places and writes the edge pairs to LYRDB. A count
# above zero, a missing file or a missing rule value ends the run with an error.

require 'json'

[['gds', $gds], ['cell', $cell], ['report', $report]].each do |name, value|
  raise "wide_space.drc: -rd #{name}=... is missing" if value.nil? || value.empty?
end
gds = File.expand_path($gds)
lyrdb = File.expand_path($report)
raise "wide_space.drc: no GDS at #{gds}" unless File.file?(gds)
raise 'wide_space.drc: PDK_ROOT is not set' if ENV['PDK_ROOT'].nil?
table = File.join(ENV['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech', 'drc',
                  'rule_decks', 'sg13g2_tech_default.json')
values = JSON.parse(File.read(table))['drc_rules']

source(gds, $cell)
report('Space beside wide metal, transparent', lyrdb)
deep
threads(1)

# rule, layer, key of the rule table: space, width above which a line is wide, parallel run
rules = [
  ['M1.e', [8, 0], 'M1_e'], ['M1.f', [8, 0], 'M1_f'],
  ['M2.e', [10, 0], 'Mn_e'], ['M2.f', [10, 0], 'Mn_f'],
  ['M3.e', [30, 0], 'Mn_e'], ['M3.f', [30, 0], 'Mn_f'],
  ['M4.e', [50, 0], 'Mn_e'], ['M4.f', [50, 0], 'Mn_f'],
  ['M5.e', [67, 0], 'Mn_e'], ['M5.f', [67, 0], 'Mn_f']
]

total = 0
rules.each do |name, layer, key|
  space, width, run = [key, "#{key}_w", "#{key}_cr"].map do |k|
    raise "wide_space.drc: #{k} is not in #{table}" unless values.key?(k)
    values[k].to_f
  end
  metal = input(*layer)
  # an opening by half the width keeps the parts of a line wider than the width
  wide = metal.sized(-(width / 2).um).sized((width / 2).um)
  pairs = metal.sep(wide, space.um, projection_limits((run + 0.001).um, nil), transparent)
  # each place is found from both sides: count the places, as merged markers
  count = pairs.polygons.merged.data.size
  pairs.output(name, "#{name}: space under #{space} um beside a line wider than #{width} um, " \
                     "over a run of more than #{run} um")
  puts "#{name} #{count}"
  total += count
end
puts "total #{total}"
raise "wide_space.drc: #{total} places beside wide metal in #{$cell}" if total > 0
