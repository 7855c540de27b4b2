# CMP PATH
# Every net from the cmp port to the search flops is set dont_touch, so that
# hold repair (or any other repair) puts no buffer on it. Its setup budget is
# the comparator's 1 ns lead, and its own hold slack is about 122 ns. The
# cells on the path can still be resized.
set block [ord::get_db_block]
set pending [list [$block findNet cmp]]
set cmp_nets {}

while { [llength $pending] > 0 } {
  set net [lindex $pending 0]
  set pending [lrange $pending 1 end]
  if { [lsearch -exact $cmp_nets $net] >= 0 } {
    continue
  }
  lappend cmp_nets $net
  foreach load [$net getITerms] {
    set inst [$load getInst]
    if { ![$load isInputSignal] || [[$inst getMaster] isSequential] } {
      continue
    }
    foreach pin [$inst getITerms] {
      if { [$pin isOutputSignal] && [$pin getNet] ne "NULL" } {
        lappend pending [$pin getNet]
      }
    }
  }
}

# DONT_TOUCH
# This is the flag that set_dont_touch sets.
foreach net $cmp_nets {
  $net setDoNotTouch 1
}
puts "dont_touch on the cmp path: [lmap net $cmp_nets { $net getName }]"
