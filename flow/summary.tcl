# Antennas and cell counts of the routed logic
read_db $::env(FLOW_RESULTS)/6_final.odb

puts "== antennas"
check_antennas

# Fill cells are physical only, so they are counted apart from the logic.
set logic_cells 0
set logic_area 0.0
set fill_cells 0
set block [ord::get_db_block]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} {
    incr fill_cells
  } else {
    incr logic_cells
    set width [ord::dbu_to_microns [$master getWidth]]
    set height [ord::dbu_to_microns [$master getHeight]]
    set logic_area [expr {$logic_area + $width * $height}]
  }
}
puts "== cells"
puts "logic_cells $logic_cells"
puts "logic_area_um2 [format %.2f $logic_area]"
puts "fill_cells $fill_cells"
set die [$block getDieArea]
set die_area [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]
puts "die_area_um2 [format %.2f $die_area]"
