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
# Copy j of cell c goes to row 2 + 3j + c and site column 7 + 29j + 2c. The column
# steps by 29 sites, one more than a multiple of 7, so the seven copies of a cell
# meet the seven Metal2 track offsets. Keeping the copies apart gives each of them
# other kit cells as neighbours.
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
    set glint_row_index [expr { 2 + 3 * $glint_copy + $glint_cell_index }]
    if { $glint_row_index >= $glint_row_count } {
      utl::error FLW 9201 "$glint_name needs row $glint_row_index of $glint_row_count"
    }
    set glint_row [lindex $glint_rows $glint_row_index]
    set glint_site_width [[$glint_row getSite] getWidth]
    set glint_site [expr { 7 + 29 * $glint_copy + 2 * $glint_cell_index }]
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
