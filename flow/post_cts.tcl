# Post-CTS short clock branches and repair

# Clock each port register straight from its clock port
# The analog controls (B, D, ICP, OFS, FORCE, PD) and P leave through a register whose only load is the port buffer.
# Behind the tree's latency they miss their budgets at the slow corner, so their clock pins are moved from the
# tree's leaves onto the clock port's own net. The paths into them lose that latency and keep ample slack.
proc snorel_short_branches {} {
  set block [ord::get_db_block]
  set moved [dict create REFCLK 0 CLKDIV 0]
  foreach inst [$block getInsts] {
    set name [string map {\\ ""} [$inst getName]]
    if {[regexp {^(B|D|ICP)\[\d+\]\$_DFF|^(OFS|FORCE|PD)\$_DFF} $name]} {
      set port REFCLK
      set pin CLK
    } elseif {[regexp {^divided\.modulator\.p\[\d+\]\$_DFF} $name]} {
      set port CLKDIV
      set pin CLK_N
    } else {
      continue
    }
    set iterm [$inst findITerm $pin]
    if {$iterm eq "NULL"} { error "register $name has no pin $pin" }
    $iterm disconnect
    $iterm connect [$block findNet $port]
    dict incr moved $port
  }

  # Every bit of B, D, ICP, OFS, FORCE and PD, and the four bits of P
  if {[dict get $moved REFCLK] != 17 || [dict get $moved CLKDIV] != 4} {
    error "short clock branches: $moved registers found, not REFCLK 17 CLKDIV 4"
  }
  puts "short clock branches: $moved"
}

snorel_short_branches

# Constraints with the tree built
set ::clock_tree_built 1
source $::env(SNOREL_SDC)

# Repair and legalise
estimate_parasitics -placement
repair_timing_helper
source $::env(SNOREL_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
