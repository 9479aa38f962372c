# Keep the sequencer's output drivers

# Mark the drivers that the RTL instantiates by name
# The flow would otherwise remove them as plain buffers and size the ports
# for their small modelled load, so the routed design would not carry the
# drive chosen for the array. The clock gates stay free because the tree
# builder must reconnect their clock pins, and the mark is cleared again
# after the tree (see the post-tree repair).
set kept [get_cells *driver]
if {[llength $kept] != 57} {
  error "expected 57 output drivers, found [llength $kept]"
}
set_dont_touch $kept
puts "kept [llength $kept] output drivers"
