set GROUP_ORDER {copy_a joins copy_b}

proc read_text {path what} {
  if {![file readable $path]} {
    error "$path: $what is missing"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# RULE TABLE
proc rule_value {path section} {
  set inside 0
  foreach line [split [read_text $path "the rule table"] "\n"] {
    set line [string trim $line]
    if {[string index $line 0] eq "\["} {
      set inside [expr {$line eq "\[$section\]"}]
    } elseif {$inside && [regexp {^value\s*=\s*([0-9]+(\.[0-9]+)?)\s*$} $line -> value]} {
      return $value
    }
  }
  error "$path: no \[$section\] with a numeric value"
}

# GROUP AND PAIR LISTS
# Returns a dict with rows (a list of {group instances}, bottom row first)
# and pairs (a list of {instance instance}).
proc read_groups {path} {
  global GROUP_ORDER
  set rows {}
  set pairs {}
  set number 0
  foreach line [split [read_text $path "the group list"] "\n"] {
    incr number
    set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
    if {[llength $words] == 0} {
      continue
    }
    set where "$path line $number"
    foreach word $words {
      if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
        error "$where: '$word' is no instance or group name"
      }
    }
    switch -- [lindex $words 0] {
      row {
        if {[llength $words] < 3 || [lindex $words 1] ni $GROUP_ORDER} {
          error "$where: a row is 'row GROUP INSTANCE ...' with GROUP one of $GROUP_ORDER"
        }
        lappend rows [list [lindex $words 1] [lrange $words 2 end]]
      }
      pair {
        if {[llength $words] != 3 || [lindex $words 1] eq [lindex $words 2]} {
          error "$where: a pair is 'pair INSTANCE INSTANCE' with two different instances"
        }
        lappend pairs [lrange $words 1 2]
      }
      default {
        error "$where: expected 'row GROUP INSTANCE ...' or 'pair INSTANCE INSTANCE'"
      }
    }
  }

  # Groups lie bottom up in the order copy_a, joins, copy_b, each in one run of rows.
  set seen {}
  foreach row $rows {
    set group [lindex $row 0]
    if {[lindex $seen end] ne $group} {
      lappend seen $group
    }
  }
  if {$seen ne $GROUP_ORDER} {
    error "$path: the rows must hold the groups bottom up as [join $GROUP_ORDER {, }], each in consecutive rows, not [join $seen {, }]"
  }

  set placed {}
  foreach row $rows {
    foreach instance [lindex $row 1] {
      if {[dict exists $placed $instance]} {
        error "$path: $instance is listed in two rows"
      }
      dict set placed $instance [lindex $row 0]
    }
  }
  set paired {}
  foreach pair $pairs {
    foreach instance $pair {
      if {![dict exists $placed $instance]} {
        error "$path: $instance of pair [join $pair { and }] is in no row"
      }
      if {$instance in $paired} {
        error "$path: $instance is in two pairs"
      }
      lappend paired $instance
    }
  }
  return [dict create rows $rows pairs $pairs]
}

# The lists against the block: every named instance exists, and every
# instance of the block is in a row.
proc check_groups {groups path instances} {
  set listed {}
  foreach row [dict get $groups rows] {
    lappend listed {*}[lindex $row 1]
  }
  foreach instance $listed {
    if {$instance ni $instances} {
      error "$path: $instance is not an instance of the netlist"
    }
  }
  foreach instance $instances {
    if {$instance ni $listed} {
      error "$path: instance $instance of the netlist is in no row"
    }
  }
}
