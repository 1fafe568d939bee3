# ROW PLAN
# Widths and positions are counted in sites.

proc master_sites {master site_width} {
  set width [ord::dbu_to_microns [$master getWidth]]
  set sites [expr {round($width / $site_width)}]
  if {abs($sites * $site_width - $width) > 1e-6} {
    error "[$master getName] is [format %g $width] um wide, no whole number of [format %g $site_width] um sites"
  }
  return $sites
}

# Least number of tap-only rows between two groups that keeps their Activ
# HR.COPY apart. Each group's Activ reaches `overhang` beyond its rows.
proc spacer_rows {row_height overhang copy_spacing} {
  set rows 1
  while {$rows * $row_height - 2 * $overhang < $copy_spacing - 1e-9} {
    incr rows
  }
  return $rows
}

# Least gap between the two cells of a pair that taps fill and that keeps
# their Activ HR.DRAIN apart. The side ring walls lie inside the cell, so
# the Activ gap is the cell gap.
proc pair_gap_sites {site_width tap_sites drain_spacing} {
  set sites $tap_sites
  while {$sites * $site_width < $drain_spacing - 1e-9} {
    incr sites $tap_sites
  }
  return $sites
}

# Returns a dict with `sites` (the row length) and `rows`, bottom up, each a
# dict with its group and its cells as {instance first_site}. Spacer rows
# have group "spacer" and no cells.
proc plan_rows {groups widths end_sites tap_sites pair_gap spacers} {
  set partner {}
  foreach pair [dict get $groups pairs] {
    lassign $pair first second
    dict set partner $first $second
    dict set partner $second $first
  }

  set plan {}
  set longest 0
  set previous ""
  foreach row [dict get $groups rows] {
    lassign $row group instances
    if {$previous ne "" && $group ne $previous} {
      for {set spacer 0} {$spacer < $spacers} {incr spacer} {
        lappend plan [dict create group spacer cells {}]
      }
    }
    set previous $group

    set site $end_sites
    set cells {}
    set last ""
    foreach instance $instances {
      if {$last ne "" && [dict exists $partner $last] && [dict get $partner $last] eq $instance} {
        incr site $pair_gap
      }
      lappend cells [list $instance $site]
      incr site [dict get $widths $instance]
      set last $instance
    }
    set used [expr {$site + $end_sites}]
    set longest [expr {max($longest, $used)}]
    lappend plan [dict create group $group cells $cells used $used]
  }

  # Taps fill what every row leaves, so every row's cells and gaps take a
  # whole number of taps.
  foreach row $plan {
    if {[dict exists $row used] && ([dict get $row used] - 2 * $end_sites) % $tap_sites} {
      error "the row of [lindex [dict get $row cells] 0 0] takes [expr {[dict get $row used] - 2 * $end_sites}] sites, which leaves a gap that $tap_sites-site taps cannot fill; move a cell of odd width to another row"
    }
  }
  return [dict create sites $longest rows $plan]
}

# PLACING
proc place_rows {plan} {
  set block [ord::get_db_block]
  set rows [lsort -command compare_rows [$block getRows]]
  if {[llength $rows] != [llength [dict get $plan rows]]} {
    error "the floorplan has [llength $rows] rows, the plan [llength [dict get $plan rows]]"
  }
  foreach row $rows planned [dict get $plan rows] {
    lassign [$row getOrigin] x y
    set site [[$row getSite] getWidth]
    foreach cell [dict get $planned cells] {
      lassign $cell name first
      set instance [$block findInst $name]
      $instance setOrient [$row getOrient]
      $instance setLocation [expr {$x + $first * $site}] $y
      $instance setPlacementStatus PLACED
    }
  }
}

proc compare_rows {a b} {
  return [expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}]
}

proc locations {names} {
  set block [ord::get_db_block]
  set places {}
  foreach name $names {
    set instance [$block findInst $name]
    dict set places $name [list {*}[$instance getLocation] [$instance getOrient]]
  }
  return $places
}

# Every site of every row holds a cell, so no bare site breaks TGO.e.
proc check_rows_full {} {
  set block [ord::get_db_block]
  set width {}
  foreach row [$block getRows] {
    dict set width [lindex [$row getOrigin] 1] 0
  }
  foreach instance [$block getInsts] {
    set y [[$instance getBBox] yMin]
    if {![dict exists $width $y]} {
      error "[$instance getName] lies in no row"
    }
    dict incr width $y [[$instance getMaster] getWidth]
  }
  foreach row [$block getRows] {
    set y [lindex [$row getOrigin] 1]
    set full [expr {[$row getSiteCount] * [[$row getSite] getWidth]}]
    if {[dict get $width $y] != $full} {
      error "[$row getName] has [ord::dbu_to_microns [expr {$full - [dict get $width $y]}]] um of bare sites"
    }
  }
}
