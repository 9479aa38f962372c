# Keep the sequencer's drivers

# Mark the drivers that the RTL instantiates by name
# The flow would otherwise remove them as plain buffers and size the ports
# for their small modelled load, so the routed design would not carry the
# drive chosen for the array. The clock gates stay free because the tree
# builder must reconnect their clock pins, and the mark is cleared again
# after the tree (see the post-tree repair). Of the 60 drivers, 57 drive
# the outputs and three the write window.
set kept [get_cells *driver]
if {[llength $kept] != 60} {
  error "expected 60 drivers, found [llength $kept]"
}
set_dont_touch $kept
puts "kept [llength $kept] drivers"
