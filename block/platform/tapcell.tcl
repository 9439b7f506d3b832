# Well taps, one row at a time: slewlab_tap holds both taps, so every row carries its
# own, at most SLEWLAB_TAP_DISTANCE apart (the template's tap pitch, snapped down to
# sites), the first and last within half a pitch of the row's ends. (OpenROAD's tapcell
# staggers rows for the kit's checkerboard and leaves odd rows twice as sparse.)
#
# Self-tapped cells (paths.SELF_TAPPED, wider than the pitch) hold slewlab_tap sub-cells
# of their own (SLEWLAB_SELF_TAPPED: master -> left x of each, um from the cell's left
# edge, measured on the cell's GDS). No gap between taps fits them, so they are placed
# first, FIXED, one per row from the middle row outwards, centred in the row; the row's
# taps then fill the free stretches around them, and each of a self-tapped cell's own
# taps counts as a tap of the row: the pitch restarts after it.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { error "tap cell $::env(TAP_CELL_NAME) not in the LEF" }
set tap_w [$master getWidth]
set self_taps {}
if {[info exists ::env(SLEWLAB_SELF_TAPPED)]} { set self_taps $::env(SLEWLAB_SELF_TAPPED) }

proc snap_down {x x0 site_w} { expr {$x0 + (($x - $x0) / $site_w) * $site_w} }

# The instances of self-tapped masters, widest first (then by name: deterministic).
proc self_tapped_insts {block self_taps} {
  set out {}
  foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {[dict exists $self_taps $m]} {
      lappend out [list [[$inst getMaster] getWidth] [$inst getName] $inst]
    }
  }
  return [lmap e [lsort -integer -decreasing -index 0 [lsort -index 1 $out]] {lindex $e 2}]
}

# Rows from the middle outwards (middle, below, above, ...), by y.
proc rows_from_middle {block} {
  set rows [lsort -integer -index 0 [lmap r [$block getRows] {list [[$r getBBox] yMin] $r}]]
  set n [llength $rows]
  set m [expr {$n / 2}]
  set out {}
  for {set k 0} {[llength $out] < $n} {incr k} {
    foreach i [list [expr {$m - $k}] [expr {$m + $k}]] {
      if {$i >= 0 && $i < $n && [lsearch -exact $out [lindex $rows $i 1]] < 0} {
        lappend out [lindex $rows $i 1]
      }
    }
  }
  return $out
}

# Place each self-tapped instance FIXED, centred in a row of its own; return per row
# (keyed by the row's y) its fixed spans {x0 x1 {tap centre ...}}, by x.
proc place_self_tapped {block self_taps tap_w} {
  set fixed {}
  set rows [rows_from_middle $block]
  set i 0
  foreach inst [self_tapped_insts $block $self_taps] {
    set m [$inst getMaster]
    if {$i >= [llength $rows]} {
      error "slewlab tapcell: more self-tapped instances than rows ([$inst getName])"
    }
    set row [lindex $rows $i]
    incr i
    set bb [$row getBBox]
    set site_w [[$row getSite] getWidth]
    set w [$m getWidth]
    if {$w > [$bb xMax] - [$bb xMin]} {
      error "slewlab tapcell: [$m getName] ([ord::dbu_to_microns $w] um) is wider than a\
             row ([ord::dbu_to_microns [expr {[$bb xMax] - [$bb xMin]}]] um)"
    }
    set x [snap_down [expr {([$bb xMin] + [$bb xMax] - $w) / 2}] [$bb xMin] $site_w]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$bb yMin]
    $inst setPlacementStatus FIRM
    # the row's orientation (R0 or MX) keeps x: a sub-tap's offset holds as measured
    set centres [lmap off [dict get $self_taps [$m getName]] {
      expr {$x + [ord::microns_to_dbu $off] + $tap_w / 2}
    }]
    dict lappend fixed [$bb yMin] [list $x [expr {$x + $w}] [lsort -integer $centres]]
  }
  return $fixed
}

# Taps in the free stretch [s, e) of a row: from the tap centre (or row start) c, whose
# next tap centre may be at most d away, up to the next one (or the row's end) n, which
# may be at most dn away from the last tap before it. Left x of each tap, on the row's
# sites; none if c and n already meet both distances.
proc fill_stretch {s e c d n dn x0 step tap_w site_w} {
  set xs {}
  while {$n - $c > min($d, $dn)} {
    set x [snap_down [expr {$c + $d - $tap_w / 2}] $x0 $site_w]
    if {$x + $tap_w > $e} { set x [snap_down [expr {$e - $tap_w}] $x0 $site_w] }
    if {$x < $s || $x + $tap_w / 2 <= $c} {
      error "slewlab tapcell: no tap fits within the pitch in \[[ord::dbu_to_microns $s],\
             [ord::dbu_to_microns $e]\] um of a row"
    }
    lappend xs $x
    set c [expr {$x + $tap_w / 2}]
    set d $step
  }
  return $xs
}

set fixed [place_self_tapped $block $self_taps $tap_w]
set n 0
foreach row [$block getRows] {
  set site_w [[$row getSite] getWidth]
  set step [expr {int([ord::microns_to_dbu $::env(SLEWLAB_TAP_DISTANCE)] / $site_w) * $site_w}]
  set bb [$row getBBox]
  set x0 [$bb xMin]
  set x1 [$bb xMax]
  # stretches between the fixed cells: from the row's start (half a pitch) or a fixed
  # cell's last own tap (a pitch) to a fixed cell's first own tap or the row's end
  set s $x0
  set c $x0
  set d [expr {$step / 2}]
  set xs {}
  set spans {}
  if {[dict exists $fixed [$bb yMin]]} {
    set spans [lsort -integer -index 0 [dict get $fixed [$bb yMin]]]
  }
  foreach span $spans {
    lassign $span a b centres
    lappend xs {*}[fill_stretch $s $a $c $d [lindex $centres 0] $step $x0 $step $tap_w $site_w]
    set s $b
    set c [lindex $centres end]
    set d $step
  }
  lappend xs {*}[fill_stretch $s $x1 $c $d $x1 [expr {$step / 2}] $x0 $step $tap_w $site_w]
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "TAP_[incr n]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$bb yMin]
    $inst setPlacementStatus FIRM
  }
}
puts "slewlab tapcell: $n taps, step [ord::dbu_to_microns $step] um,\
      [llength [self_tapped_insts $block $self_taps]] self-tapped cells fixed"
