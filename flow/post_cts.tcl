# DIVIDER CODE FLOPS AT THE ROOT OF CLK_DIV
# p and pext must settle within 2 ns of the clk_div edge at the port, and a balanced tree takes
# about 1.5 ns of that at the slow corner. Their flops are moved onto the port's own net. The
# paths into them are short, so the setup margin that this takes from them is affordable.
proc driving_flop { net } {
  for { set depth 0 } { $depth < 8 } { incr depth } {
    set driver ""
    foreach iterm [$net getITerms] {
      if { [$iterm isOutputSignal] } { set driver [$iterm getInst] }
    }
    if { $driver eq "" } { error "post_cts: net [$net getName] has no driver" }
    set clock [$driver findITerm CLK]
    if { $clock ne "NULL" } { return $driver }
    set input [$driver findITerm A]
    set master [[$driver getMaster] getName]
    if { $input eq "NULL" || ![regexp {__(buf|clkbuf|dlygate|clkdlybuf|dlymetal)\w*_\d+$} $master] } {
      error "post_cts: [$driver getName] ($master) drives [$net getName] and is no buffer or flop"
    }
    set net [$input getNet]
  }
  error "post_cts: no flop within eight buffers of [$net getName]"
}

set block [ord::get_db_block]
set root [[$block findBTerm clk_div] getNet]
foreach port {p[0] p[1] p[2] p[3] pext} {
  set flop [driving_flop [[$block findBTerm $port] getNet]]
  set clock [$flop findITerm CLK]
  $clock disconnect
  $clock connect $root
  puts "post_cts: [$flop getName] clocked from [$root getName]"
}

# PORT BUDGETS AFTER THE TREE
set ::clock_tree_built 1
source $::env(FLOW_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
