# plain names for the clock tree
# the tree's buffers and nets take the clock net's name, in_vec[2]. OpenSTA
# matches none of them in the final SPEF, so the tree would be timed without
# its wires.
set block [ord::get_db_block]
foreach object [concat [$block getInsts] [$block getNets]] {
  set name [$object getName]
  if {[regexp {^clk(buf|net)_.*\[} $name]} {
    $object rename [string map {[ _ ] {}} $name]
  }
}
