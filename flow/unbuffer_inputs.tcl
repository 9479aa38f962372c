# Leave the data inputs unbuffered
# The port buffers of din and addr switch with every change of these inputs
# and only repeat what the host drives, so they are taken out again after
# global placement and the host drives the data and address registers'
# inputs, through their hold delay cells, itself. ce, we and rst_n keep
# theirs: without them the hold repair put a delay cell on rst_n, which
# took the reset recovery to 0.69 ns at slow against the datasheet's
# 0.2 ns, and ce's hold at slow rose to 0.13 ns against 0.1 ns.
set removed {}
foreach cell [get_cells input*] {
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin direction] ne "input"} continue
    set net [get_full_name [get_nets -of_objects $pin]]
    if {[string match {din\[*\]} $net] || [string match {addr\[*\]} $net]} {
      lappend removed $cell
    }
  }
}
if {[llength $removed] != 21} {
  error "expected 21 input buffers on din and addr, found [llength $removed]"
}
remove_buffers {*}$removed
puts "removed [llength $removed] input buffers"
