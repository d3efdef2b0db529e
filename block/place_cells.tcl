# Placement of the row cells

# Sort rows from bottom to top
proc glint_row_y { row } {
  return [lindex [$row getOrigin] 1]
}

proc glint_compare_rows { left right } {
  return [expr { [glint_row_y $left] - [glint_row_y $right] }]
}

set glint_block [ord::get_db_block]
set glint_dbu [$glint_block getDbUnitsPerMicron]
set glint_rows [lsort -command glint_compare_rows [$glint_block getRows]]
set glint_row_count [llength $glint_rows]

# Read the Metal2 track grid
set glint_metal2 [[ord::get_db_tech] findLayer Metal2]
set glint_tracks [[$glint_block findTrackGrid $glint_metal2] getGridX]
set glint_track_origin [lindex $glint_tracks 0]
set glint_track_pitch [expr { [lindex $glint_tracks 1] - $glint_track_origin }]

# Place each copy on its own row and site column
# The c-th row cell takes lane c mod 3, and copy j of it goes to row 2 + 3j + lane. Along
# the row the copies step by 8 sites, one more than the seven sites of the track pattern, so
# that the seven copies of a cell meet the seven Metal2 track offsets. Cells that share a lane
# follow one another along its rows, each starting a gap past the staircase of the one before,
# which leaves room for kit cells between the copies.
set glint_lanes 3
set glint_copy_step 8
set glint_copy_count 7
set glint_gap 8
set glint_site_dbu [[[lindex $glint_rows 0] getSite] getWidth]
set glint_starts {}
set glint_widths {}
set glint_lane_next [lrepeat $glint_lanes 7]
set glint_index 0
foreach glint_cell $::env(GLINT_ROW_CELLS) {
  set glint_master [[ord::get_db] findMaster $glint_cell]
  if { $glint_master eq "NULL" } {
    utl::error FLW 9204 "No master for row cell $glint_cell"
  }
  set glint_width [expr { int(ceil(double([$glint_master getWidth]) / $glint_site_dbu)) }]
  set glint_lane [expr { $glint_index % $glint_lanes }]
  set glint_start [lindex $glint_lane_next $glint_lane]
  lappend glint_starts $glint_start
  lappend glint_widths $glint_width
  lset glint_lane_next $glint_lane \
    [expr { $glint_start + $glint_copy_step * ($glint_copy_count - 1) + $glint_width + $glint_gap }]
  incr glint_index
}

set glint_table [file join $::env(REPORTS_DIR) glint_offsets_floorplan.tsv]
set glint_out [open $glint_table w]
puts $glint_out "# Written by block/place_cells.tcl"
puts $glint_out [join {instance cell row site x_um track_phase_um} "\t"]

set glint_cell_index 0
foreach glint_cell $::env(GLINT_ROW_CELLS) {
  set glint_copies {}
  foreach glint_inst [$glint_block getInsts] {
    if { [[$glint_inst getMaster] getName] eq $glint_cell } {
      lappend glint_copies [$glint_inst getName]
    }
  }
  set glint_copies [lsort -dictionary $glint_copies]
  puts "Placing [llength $glint_copies] copies of $glint_cell"

  set glint_copy 0
  foreach glint_name $glint_copies {
    set glint_row_index [expr { 2 + $glint_lanes * $glint_copy + $glint_cell_index % $glint_lanes }]
    if { $glint_row_index >= $glint_row_count } {
      utl::error FLW 9201 "$glint_name needs row $glint_row_index of $glint_row_count"
    }
    set glint_row [lindex $glint_rows $glint_row_index]
    set glint_site_width [[$glint_row getSite] getWidth]
    set glint_site [expr { [lindex $glint_starts $glint_cell_index] + $glint_copy_step * $glint_copy }]
    if { $glint_site + [lindex $glint_widths $glint_cell_index] > [$glint_row getSiteCount] } {
      utl::error FLW 9205 "$glint_name needs sites $glint_site on, past the [$glint_row getSiteCount] of its row"
    }
    lassign [$glint_row getOrigin] glint_row_x glint_row_y
    set glint_x [expr { $glint_row_x + $glint_site * $glint_site_width }]
    place_inst -name $glint_name \
      -location [list [expr { double($glint_x) / $glint_dbu }] [expr { double($glint_row_y) / $glint_dbu }]] \
      -orientation [$glint_row getOrient] -status FIRM

    # Record the placed position
    set glint_location [[$glint_block findInst $glint_name] getLocation]
    set glint_placed_x [lindex $glint_location 0]
    set glint_placed_site [format %g [expr { double($glint_placed_x - $glint_row_x) / $glint_site_width }]]
    set glint_phase [expr { (($glint_placed_x - $glint_track_origin) % $glint_track_pitch) / double($glint_dbu) }]
    set glint_fields [list $glint_name $glint_cell $glint_row_index $glint_placed_site \
      [format %.3f [expr { double($glint_placed_x) / $glint_dbu }]] [format %.3f $glint_phase]]
    puts $glint_out [join $glint_fields "\t"]
    puts "  [join $glint_fields {  }]"
    incr glint_copy
  }
  incr glint_cell_index
}
close $glint_out

# Check the core size and die margins
set glint_check [file join [file dirname [info script]] check_block.py]

proc glint_rect_um { rect dbu } {
  set corners {}
  foreach value [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]] {
    lappend corners [expr { double($value) / $dbu }]
  }
  return $corners
}

if { [catch { exec $::env(PYTHON_EXE) $glint_check floorplan \
    --die {*}[glint_rect_um [$glint_block getDieArea] $glint_dbu] \
    --core {*}[glint_rect_um [$glint_block getCoreArea] $glint_dbu] \
    --margin {*}$::env(CORE_MARGIN) } glint_message] } {
  puts $glint_message
  utl::error FLW 9203 "The core or the die margins are too small"
}
puts $glint_message

# Check the site offsets
if { [catch { exec $::env(PYTHON_EXE) $glint_check offsets $glint_table --cells {*}$::env(GLINT_ROW_CELLS) } glint_message] } {
  puts $glint_message
  utl::error FLW 9202 "Row cells do not meet every Metal2 track offset"
}
puts $glint_message
