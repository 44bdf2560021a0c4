crashbackups stop
drc off
snap internal
load lif_channel -dereference
select top cell
expand
feedback clear

# Antennacheck needs a flat extraction of its own, with the local
# substrate and no parasitics.
extract do local
extract no all
extract all
antennacheck

set count [feedback count]
puts "antenna violations: $count"
for {set k 1} {$k <= $count} {incr k} {
    feedback find $k
    puts "antenna violation $k at [lmap v [box values] {expr {$v * 0.005}}] um"
}
quit -noprompt
