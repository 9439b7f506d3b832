# Well taps, one row at a time: slewlab_tap holds both taps, so every row carries its
# own, SLEWLAB_TAP_DISTANCE apart (the template's tap pitch, snapped down to sites),
# the first and last within half a pitch of the row's ends. (OpenROAD's tapcell
# staggers rows for the kit's checkerboard and leaves odd rows twice as sparse.)
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if {$master eq "NULL"} { error "tap cell $::env(TAP_CELL_NAME) not in the LEF" }
set tap_w [$master getWidth]
set n 0
foreach row [$block getRows] {
  set site_w [[$row getSite] getWidth]
  set step [expr {int([ord::microns_to_dbu $::env(SLEWLAB_TAP_DISTANCE)] / $site_w) * $site_w}]
  set bb [$row getBBox]
  set x0 [$bb xMin]
  set x1 [$bb xMax]
  # first tap centre at most half a step from the row's start
  set x [expr {$x0 + int(($step / 2 - $tap_w / 2) / $site_w) * $site_w}]
  set xs {}
  while {$x + $tap_w <= $x1} {
    lappend xs $x
    set x [expr {$x + $step}]
  }
  # the row's end must be within half a step of the last tap's centre too
  set last [lindex $xs end]
  if {$last eq "" || $x1 - ($last + $tap_w / 2) > $step / 2} {
    lappend xs [expr {$x0 + (($x1 - $tap_w - $x0) / $site_w) * $site_w}]
  }
  foreach x $xs {
    set inst [odb::dbInst_create $block $master "TAP_[incr n]"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$bb yMin]
    $inst setPlacementStatus FIRM
  }
}
puts "slewlab tapcell: $n taps, step [ord::dbu_to_microns $step] um"
