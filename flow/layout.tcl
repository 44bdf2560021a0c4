# Run by openroad on the routed design.
read_db $::env(READOUT_ROOT)/build/flow/results/sky130hd/lif_aer/base/6_final.odb
set block [ord::get_db_block]

puts "antenna_violations = [check_antennas]"

# Taps, fill and decap cells are left out of the count.
set count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![$master isFiller] && ![string match *tapvpwrvgnd* [$master getName]] && ![string match *decap* [$master getName]]} {
    incr count
  }
}
puts "cell_count = $count"

set core [$block getCoreArea]
set die [$block getDieArea]
set um [ord::dbu_to_microns 1]
puts "core_area_um2 = [format %.0f [expr {[$core dx] * $um * [$core dy] * $um}]]"
puts "die_area_um2 = [format %.0f [expr {[$die dx] * $um * [$die dy] * $um}]]"
