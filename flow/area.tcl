# AREA
# RESULTS (the flow's results folder) from the environment; fill cells are no logic.
read_db $::env(RESULTS)/6_final.odb
set block [ord::get_db_block]
set die [$block getDieArea]
set die_area [expr { [$die dx] * [$die dy] / 1e6 }]
set cells 0.0
set flops 0.0
set clock_tree 0.0
set flop_count 0
set cell_count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [string match "*fill*" [$master getName]] } {
    continue
  }
  set area [expr { [$master getWidth] * [$master getHeight] / 1e6 }]
  set cells [expr { $cells + $area }]
  incr cell_count
  if { [string match "sg13g2_df*" [$master getName]] } {
    set flops [expr { $flops + $area }]
    incr flop_count
  } elseif { [string match "clkbuf_*" [$inst getName]] } {
    set clock_tree [expr { $clock_tree + $area }]
  }
}
puts [format "die = %.3f x %.3f" [expr { [$die dx] / 1e3 }] [expr { [$die dy] / 1e3 }]]
puts [format "cell_area = %.1f" $cells]
puts [format "cells = %d" $cell_count]
puts [format "flop_area = %.1f" $flops]
puts [format "flops = %d" $flop_count]
puts [format "clock_tree_area = %.1f" $clock_tree]
puts [format "die_area = %.1f" $die_area]
