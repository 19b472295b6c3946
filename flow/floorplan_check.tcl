# Die, pin and supply shapes of a floorplan ODB, in database units, for the floorplan bench
read_db $::env(FLOOR_ODB)
set block [ord::get_db_block]
set report [open $::env(FLOOR_REPORT) w]
puts $report "floorplan_check 1"
puts $report "dbu [$block getDbUnitsPerMicron]"

proc box_text {box} {
  return "[$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}

set die [$block getDieArea]
puts $report "die [box_text $die]"

foreach layer [[ord::get_db_tech] getLayers] {
  if {[$layer getType] == "ROUTING"} {
    puts $report "layer [$layer getName] [$layer getPitch]"
  }
}

# signal pins
set pins 0
set unplaced 0
set supplies 0
foreach bterm [$block getBTerms] {
  set type [$bterm getSigType]
  set kind [expr {$type == "POWER" || $type == "GROUND" ? "supply" : "pin"}]
  set shapes 0
  foreach bpin [$bterm getBPins] {
    foreach box [$bpin getBoxes] {
      puts $report "$kind [$bterm getName] [[$box getTechLayer] getName] [box_text $box]"
      incr shapes
    }
  }
  if {$kind == "supply"} {
    incr supplies $shapes
  } elseif {$shapes == 0} {
    puts $report "unplaced [$bterm getName]"
    incr unplaced
  } else {
    incr pins $shapes
  }
}

# supply wires
# A via's cut has no layer of its own, and its metal lies on the stripes that it joins.
foreach net [$block getNets] {
  set type [$net getSigType]
  if {$type != "POWER" && $type != "GROUND"} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia]} {
        continue
      }
      puts $report "supply [$net getName] [[$sbox getTechLayer] getName] [box_text $sbox]"
      incr supplies
    }
  }
}

puts $report "end pins $pins unplaced $unplaced supplies $supplies"
close $report
