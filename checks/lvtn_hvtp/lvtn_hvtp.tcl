# ============================================================================
# lvtn_hvtp.tcl        lvtn.9 and lvtn.2 on kit abutment arrays
# ============================================================================

namespace eval lvtn_hvtp {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    variable neighbours {
        sky130_fd_sc_hd__nand2_1
        sky130_fd_sc_hd__dfxtp_1
        sky130_fd_sc_hd__fill_1
        sky130_fd_sc_hd__tapvpwrvgnd_1
        sky130_fd_sc_hd__decap_3
        sky130_fd_sc_hd__inv_1
        sky130_fd_sc_hd__clkbuf_1
    }
    variable rules  {lvtn.2 lvtn.9}
    variable layers {lvtn hvtp}
    variable height 2.72

    # One walk through both sides and both flips of a cell and its partner
    # lays all eight side-by-side junctions of the pair.
    variable walk {
        cell N partner N cell FN partner FN cell FN partner N
        cell N partner FN cell N
    }

    # Rows from the bottom, alternating as in a placed block
    variable rows {
        below -2.72 1 walk
        base   0.00 0 walk
        above  2.72 1 run
        top    5.44 0 walk
    }

    variable limit_seconds 900
    variable shown 12
}

proc lvtn_hvtp::fail {message} {
    return -code error -errorcode {LVTN_HVTP} $message
}

# ----------------------------------------------------------------------------
# Kit files and tools
# ----------------------------------------------------------------------------

proc lvtn_hvtp::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    set base [file join $::env(PDK_ROOT) $pdk]
    set paths [dict create \
        magicrc [file join $base libs.tech magic $pdk.magicrc] \
        library [file join $base libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] \
        deck    [file join $base libs.tech klayout drc $pdk.lydrc]]
    return $paths
}

proc lvtn_hvtp::require_file {path what} {
    if {![file exists $path]} {
        fail "missing $what: $path"
    }
    if {![file readable $path]} {
        fail "$what not readable: $path"
    }
}

proc lvtn_hvtp::require_tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        fail "tool not found: $name"
    }
    return $found
}

# ----------------------------------------------------------------------------
# Rule lines from the kit's deck
# ----------------------------------------------------------------------------

# Layer and rule lines as the deck writes them, each found once
proc lvtn_hvtp::deck_lines {deck} {
    variable rules
    variable layers
    require_file $deck "KLayout deck"
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set text [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]

    set wanted [dict create]
    foreach layer $layers {
        dict set wanted $layer [format {^\s*%s\s*=\s*(polygons|input)\(} $layer]
    }
    foreach rule $rules {
        dict set wanted $rule [format {^\s*lvtn\.\w+\(.*\.output\(\s*"%s"\s*,} [string map {. \\.} $rule]]
    }

    set found [dict create]
    foreach line [split $text \n] {
        dict for {name pattern} $wanted {
            if {[regexp $pattern $line]} {
                dict lappend found $name [string trim $line]
            }
        }
    }
    set result [dict create]
    dict for {name pattern} $wanted {
        set count [expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}]
        if {$count == 0} {
            fail "$name not found in $deck"
        }
        if {$count > 1} {
            fail "$name given $count times in $deck"
        }
        dict set result $name [lindex [dict get $found $name] 0]
    }
    return $result
}

# ----------------------------------------------------------------------------
# GDS input
# ----------------------------------------------------------------------------

# Structure name to body (after BGNSTR, so without its dates)
proc lvtn_hvtp::gds_structures {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set size [string length $data]

    if {$size < 6 || ![binary scan $data SucuSu length type version] || $length != 6 || $type != 0} {
        fail "$path is not a GDS stream (no HEADER record)"
    }
    set structures [dict create]
    set position 0
    set name ""
    set start 0
    while 1 {
        if {$position + 4 > $size} {
            fail "$path is truncated at byte $position (no ENDLIB record)"
        }
        binary scan $data @${position}Sucu length type
        if {$length < 4 || $length % 2} {
            fail "$path has a bad record length $length at byte $position"
        }
        set end [expr {$position + $length - 1}]
        if {$end >= $size} {
            fail "$path is truncated at byte $position"
        }
        switch $type {
            4 {
                break
            }
            5 {
                set start [expr {$position + $length}]
                set name ""
            }
            6 {
                set name [string trimright [string range $data $position+4 $end] \0]
            }
            7 {
                if {$name eq ""} {
                    fail "$path has a structure without a name at byte $position"
                }
                dict set structures $name [string range $data $start $end]
            }
        }
        incr position $length
    }
    if {![dict size $structures]} {
        fail "$path holds no structure"
    }
    return $structures
}

# Cell names, one per file
proc lvtn_hvtp::read_inputs {files} {
    variable neighbours
    set cells [list]
    set seen [dict create]
    foreach path $files {
        require_file $path "GDS file"
        set cell [file rootname [file tail $path]]
        set structures [gds_structures $path]
        if {![dict exists $structures $cell]} {
            fail "$path holds no structure named $cell"
        }
        if {$cell in $cells} {
            fail "cell $cell is given twice"
        }
        dict for {name body} $structures {
            if {$name in $neighbours} {
                fail "$path holds its own copy of the kit cell $name"
            }
            if {[dict exists $seen $name] && [lindex [dict get $seen $name] 1] ne $body} {
                fail "structure $name differs between [lindex [dict get $seen $name] 0] and $path"
            }
            dict set seen $name [list $path $body]
        }
        lappend cells $cell
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

# Partners: the kit neighbours, the cell itself, every other cell
proc lvtn_hvtp::plan {cells} {
    variable neighbours
    variable walk
    variable rows
    set arrays [list]
    foreach cell $cells {
        foreach partner [concat $neighbours $cells] {
            set items [list]
            foreach {who orient} $walk {
                lappend items [expr {$who eq "cell" ? $cell : $partner}] $orient
            }
            set layout [list]
            foreach {row ybase mirror kind} $rows {
                set content [expr {$kind eq "walk" ? $items : $partner}]
                lappend layout [list $row $ybase $mirror $kind $content]
            }
            lappend arrays [dict create name ${cell}_x_$partner cell $cell partner $partner rows $layout]
        }
    }
    return $arrays
}

# ----------------------------------------------------------------------------
# Magic: arrays as GDS
# ----------------------------------------------------------------------------

proc lvtn_hvtp::magic_script {library files cells arrays folder placed} {
    variable neighbours
    variable height
    set rows [list]
    foreach array $arrays {
        lappend rows [list [dict get $array name] [dict get $array rows]]
    }
    set template {
# ============================================================================
# arrays.tcl           abutment arrays, written by lvtn_hvtp.tcl
# ============================================================================

drc off
units microns
gds readonly true

# Hierarchical output would add fix-up shapes in each array's own cell, such
# as lvtn bridges between instances, so only the instances are written.
cif *hier write disable
cif *array write disable

proc cell_size {cell} {
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$cell not found after reading GDS"
    }
    load $cell
    set box [property FIXED_BBOX]
    if {[llength $box] != 4} {
        error "$cell has no cell boundary (areaid.sc 81/4 or prBoundary 235/4)"
    }
    lassign $box left bottom right top
    if {abs($left) > 1e-6 || abs($bottom) > 1e-6 || abs($top - @HEIGHT@) > 1e-6 || $right <= 0} {
        error "$cell boundary is $box, not 0 0 W @HEIGHT@"
    }
    return $right
}

proc place {array row cell orient x ybase} {
    global width placed
    set right [expr {$x + [dict get $width $cell]}]
    set top [expr {$ybase + @HEIGHT@}]
    switch $orient {
        N  {set transform {};  set origin [list $x $ybase]}
        FN {set transform h;   set origin [list $right $ybase]}
        FS {set transform v;   set origin [list $x $top]}
        S  {set transform 180; set origin [list $right $top]}
    }
    lassign $origin ox oy
    getcell $cell child 0 0 parent [format %.3fum $ox] [format %.3fum $oy] {*}$transform
    puts $placed [format "%s %s %s %s %.3f %.3f %.3f %.3f" $array $row $cell $orient $x $ybase $right $top]
    return $right
}

set mirrored {N FS FN S}
set placed [open @PLACED@ w]
set status [catch {
    gds read @LIBRARY@
    foreach file @FILES@ {
        gds read $file
    }
    set width [dict create]
    foreach cell [concat @NEIGHBOURS@ @CELLS@] {
        dict set width $cell [cell_size $cell]
    }

    foreach entry @ARRAYS@ {
        lassign $entry array rows
        cellname create $array
        load $array
        set extent 0
        foreach row $rows {
            lassign $row name ybase mirror kind content
            set x 0
            if {$kind eq "walk"} {
                foreach {cell orient} $content {
                    if {$mirror} {
                        set orient [dict get $mirrored $orient]
                    }
                    set x [place $array $name $cell $orient $x $ybase]
                }
            } else {
                set flips [expr {$mirror ? {FS S} : {N FN}}]
                for {set i 0} {$x < $extent - 1e-6} {incr i} {
                    set x [place $array $name $content [lindex $flips [expr {$i % 2}]] $x $ybase]
                }
            }
            set extent [expr {max($extent, $x)}]
        }
        gds write [file join @FOLDER@ $array.gds]
    }
} message]
close $placed
if {$status} {
    puts "LVTN_HVTP_ERROR $message"
} else {
    puts "LVTN_HVTP_DONE"
}
quit -noprompt
}
    return [string map [list \
        @HEIGHT@ $height \
        @PLACED@ [list $placed] \
        @LIBRARY@ [list $library] \
        @FILES@ [list $files] \
        @NEIGHBOURS@ [list $neighbours] \
        @CELLS@ [list $cells] \
        @ARRAYS@ [list $rows] \
        @FOLDER@ [list $folder]] [string trimleft $template \n]]
}

# Runs in the output folder and returns the log text
proc lvtn_hvtp::run_tool {name command folder log} {
    variable limit_seconds
    set prefix [list]
    if {[auto_execok timeout] ne ""} {
        set prefix [list timeout $limit_seconds]
    }
    set caller [pwd]
    cd $folder
    set status [catch {
        exec {*}$prefix {*}$command >& $log </dev/null
    } message options]
    cd $caller
    set text ""
    if {[file exists $log]} {
        set handle [open $log]
        set text [read $handle]
        close $handle
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {$code eq "124"} {
            fail "$name timed out after $limit_seconds s, see $log"
        }
        set last [lindex [split [string trim $text] \n] end]
        fail "$name failed (exit $code), see $log: $last"
    }
    return $text
}

proc lvtn_hvtp::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Placements, one dict per instance
proc lvtn_hvtp::build_arrays {kit files cells arrays folder} {
    set magic [require_tool magic]
    set placed [file join $folder placements.txt]
    set script [file join $folder arrays.tcl]
    set log [file join $folder arrays.log]
    file delete $placed
    foreach array $arrays {
        file delete [file join $folder [dict get $array name].gds]
    }
    write_file $script [magic_script [dict get $kit library] $files $cells $arrays $folder $placed]

    set text [run_tool magic [list $magic -dnull -noconsole -rcfile [dict get $kit magicrc] $script] \
        $folder $log]
    if {[regexp -line {^LVTN_HVTP_ERROR (.*)$} $text -> message]} {
        fail "magic could not build the arrays: $message"
    }
    if {![regexp -line {^LVTN_HVTP_DONE$} $text]} {
        fail "magic stopped before the end of $script, see $log"
    }
    foreach array $arrays {
        set gds [file join $folder [dict get $array name].gds]
        if {![file exists $gds]} {
            fail "magic wrote no $gds, see $log"
        }
    }

    set placements [list]
    set handle [open $placed]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 8} {
            lassign $line array row cell orient left bottom right top
            lappend placements [dict create array $array row $row cell $cell orient $orient \
                left $left bottom $bottom right $right top $top]
        }
    }
    close $handle
    return $placements
}

# ----------------------------------------------------------------------------
# KLayout: rules on every array
# ----------------------------------------------------------------------------

# One KLayout run reads each array in turn and writes one report per array,
# because each start-up of KLayout costs about 4 s.
proc lvtn_hvtp::drc_script {lines arrays folder} {
    variable rules
    variable layers
    set names [list]
    foreach array $arrays {
        lappend names "\"[dict get $array name]\""
    }
    set body [list]
    foreach name [concat $layers $rules] {
        lappend body "  [dict get $lines $name]"
    }
    set template {# ============================================================================
# lvtn_hvtp.drc        kit deck rules per array, written by lvtn_hvtp.tcl
# ============================================================================

verbose(false)
folder = "@FOLDER@"

[@NAMES@].each do |name|
  source(File.join(folder, name + ".gds"), name)
  report("lvtn_hvtp " + name, File.join(folder, name + ".lyrdb"), name)

  # Rule lines of the kit deck, copied at run time
@BODY@

  # Own shapes of the array cell
  own = 0
  source.layout.layer_indexes.each { |index| own += source.cell_obj.shapes(index).size }
  puts "LVTN_HVTP_AREA #{name} lvtn #{lvtn.area} hvtp #{hvtp.area} own #{own}"
end
puts "LVTN_HVTP_DONE"
}
    return [string map [list @FOLDER@ $folder @NAMES@ [join $names ", "] @BODY@ [join $body \n]] $template]
}

# Layer areas and own shape count per array
proc lvtn_hvtp::run_rules {lines arrays folder} {
    set klayout [require_tool klayout]
    set script [file join $folder lvtn_hvtp.drc]
    set log [file join $folder lvtn_hvtp.log]
    foreach array $arrays {
        file delete [file join $folder [dict get $array name].lyrdb]
    }
    write_file $script [drc_script $lines $arrays $folder]
    set text [run_tool klayout [list $klayout -b -r $script] $folder $log]
    if {![regexp -line {^LVTN_HVTP_DONE$} $text]} {
        fail "klayout stopped before the end of $script, see $log"
    }
    set areas [dict create]
    foreach {- name lvtn hvtp own} [regexp -all -inline -line \
            {^LVTN_HVTP_AREA (\S+) lvtn (\S+) hvtp (\S+) own (\d+)$} $text] {
        dict set areas $name [dict create lvtn $lvtn hvtp $hvtp own $own]
    }
    return $areas
}

# ----------------------------------------------------------------------------
# Report database
# ----------------------------------------------------------------------------

# Items as {rule edge-pair}. KLayout lists a category for each rule that ran,
# even when clean, so a missing category means a rule line did not run.
proc lvtn_hvtp::read_report {path cell} {
    variable rules
    if {![file exists $path]} {
        fail "no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {<report-database>(.*)</report-database>} $text -> body]} {
        fail "unparsed report $path (no report-database)"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> top] || $top ne $cell} {
        fail "unparsed report $path (top cell is not $cell)"
    }
    if {![regexp {<categories>(.*)</categories>\s*<cells>} $body -> categories]} {
        fail "unparsed report $path (no categories)"
    }
    set listed [regexp -all -inline {<name>([^<]*)</name>} $categories]
    foreach rule $rules {
        if {[lsearch -exact $listed $rule] < 0} {
            fail "report $path has no category $rule, so the rule did not run"
        }
    }
    if {![regexp {<items>(.*)</items>} $body -> items]} {
        fail "unparsed report $path (no items)"
    }

    # Every item tag must be read, so a changed item format cannot pass as clean
    set matches [regexp -all -inline {<item>(.*?)</item>} $items]
    set tags [regexp -all {<item[\s>]} $items]
    if {[llength $matches] / 2 != $tags} {
        fail "unparsed report $path (read [expr {[llength $matches] / 2}] of $tags items)"
    }
    set result [list]
    foreach {- item} $matches {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            fail "unparsed item in $path: no category"
        }
        if {![regexp {<value>edge-pair: *([^<]*)</value>} $item -> value]} {
            fail "unparsed item in $path: no edge pair for $rule"
        }
        lappend result [list $rule [edge_pair $value]]
    }
    return $result
}

# Reads "(x1,y1;x2,y2)/(x3,y3;x4,y4)" ("|" for a symmetric pair) into two edges.
proc lvtn_hvtp::edge_pair {text} {
    set number {-?[0-9.]+(?:e[-+]?[0-9]+)?}
    set edge "\\(($number),($number);($number),($number)\\)"
    if {![regexp "^\\s*$edge\\s*\[/|\]\\s*$edge\\s*\$" $text -> x1 y1 x2 y2 x3 y3 x4 y4]} {
        fail "unparsed edge pair: $text"
    }
    return [list [list $x1 $y1 $x2 $y2] [list $x3 $y3 $x4 $y4]]
}

proc lvtn_hvtp::point_to_edge {px py edge} {
    lassign $edge x1 y1 x2 y2
    set dx [expr {$x2 - $x1}]
    set dy [expr {$y2 - $y1}]
    set length [expr {$dx * $dx + $dy * $dy}]
    set t [expr {$length > 0 ? (($px - $x1) * $dx + ($py - $y1) * $dy) / $length : 0.0}]
    set t [expr {min(1.0, max(0.0, $t))}]
    return [expr {hypot($px - $x1 - $t * $dx, $py - $y1 - $t * $dy)}]
}

# Spacing of the two edges of a marker; they never cross.
proc lvtn_hvtp::spacing {pair} {
    lassign $pair first second
    lassign $first x1 y1 x2 y2
    lassign $second x3 y3 x4 y4
    return [expr {min([point_to_edge $x1 $y1 $second], [point_to_edge $x2 $y2 $second],
                      [point_to_edge $x3 $y3 $first], [point_to_edge $x4 $y4 $first])}]
}

# The instance that holds an edge. The midpoint is moved 1 nm towards the
# inside of its polygon (to the right of the edge), because an edge flush
# with a cell boundary lies on both cells.
proc lvtn_hvtp::owner {edge placements} {
    lassign $edge x1 y1 x2 y2
    set length [expr {max(hypot($x2 - $x1, $y2 - $y1), 1e-9)}]
    set px [expr {($x1 + $x2) / 2.0 + 0.001 * ($y2 - $y1) / $length}]
    set py [expr {($y1 + $y2) / 2.0 - 0.001 * ($x2 - $x1) / $length}]
    foreach place $placements {
        if {$px > [dict get $place left] && $px < [dict get $place right]
                && $py > [dict get $place bottom] && $py < [dict get $place top]} {
            return "[dict get $place cell] [dict get $place orient] [dict get $place row]"
        }
    }
    return "outside every cell"
}

# ----------------------------------------------------------------------------
# Junction counts
# ----------------------------------------------------------------------------

# Distinct side junctions (left and right cell with flip) and rail junctions
# (lower and upper cell with orientation, rail) that hold a given cell
proc lvtn_hvtp::junctions {placements cells} {
    variable height
    set side [dict create]
    set rail [dict create]
    set upright {N N FN FN FS N S FN}
    set byarray [dict create]
    foreach place $placements {
        dict lappend byarray [dict get $place array] $place
    }
    dict for {array places} $byarray {
        foreach a $places {
            foreach b $places {
                if {[dict get $a cell] ni $cells && [dict get $b cell] ni $cells} {
                    continue
                }
                if {[dict get $a bottom] == [dict get $b bottom]
                        && abs([dict get $a right] - [dict get $b left]) < 1e-6} {
                    dict set side [list [dict get $a cell] [dict get $upright [dict get $a orient]] \
                        [dict get $b cell] [dict get $upright [dict get $b orient]]] 1
                }
                if {abs([dict get $a top] - [dict get $b bottom]) < 1e-6
                        && min([dict get $a right], [dict get $b right])
                         - max([dict get $a left], [dict get $b left]) > 1e-6} {
                    set level [expr {round([dict get $a top] / $height)}]
                    set name [expr {$level % 2 ? "VPWR" : "VGND"}]
                    dict set rail [list [dict get $a cell] [dict get $a orient] \
                        [dict get $b cell] [dict get $b orient] $name] 1
                }
            }
        }
    }
    return [list [dict size $side] [dict size $rail]]
}

# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

proc lvtn_hvtp::usage {} {
    return "usage: tclsh lvtn_hvtp.tcl ?-out folder? ?-deck lydrc? CELL.gds ..."
}

proc lvtn_hvtp::option_value {argv index option} {
    if {$index >= [llength $argv]} {
        fail "$option needs a value\n[usage]"
    }
    return [lindex $argv $index]
}

# Exit code 0 clean, 1 violations
proc lvtn_hvtp::check {argv} {
    variable root
    variable neighbours
    variable rules
    variable shown

    set kit [kit]
    set folder [file join $root build lvtn_hvtp]
    set deck [dict get $kit deck]
    set files [list]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -glob -- $word {
            -out    {set folder [option_value $argv [incr i] $word]}
            -deck   {set deck [option_value $argv [incr i] $word]}
            -*      {fail "unknown option $word\n[usage]"}
            default {lappend files [file normalize $word]}
        }
    }
    if {![llength $files]} {
        fail [usage]
    }
    set folder [file normalize $folder]

    # Inputs
    set lines [deck_lines $deck]
    require_tool magic
    require_tool klayout
    require_file [dict get $kit magicrc] "Magic startup file"
    require_file [dict get $kit library] "kit GDS library"
    set cells [read_inputs $files]
    puts "lvtn_hvtp: [join $rules " and "] from $deck"

    # Arrays
    file mkdir $folder
    set arrays [plan $cells]
    set placements [build_arrays $kit $files $cells $arrays $folder]
    set areas [run_rules $lines $arrays $folder]

    # Reports
    set violations 0
    foreach array $arrays {
        set name [dict get $array name]
        if {![dict exists $areas $name]} {
            fail "klayout did not check $name"
        }
        set area [dict get $areas $name]
        if {[dict get $area own] > 0} {
            fail "$name has [dict get $area own] shapes of its own beside the instances"
        }
        if {[dict get $area lvtn] <= 0} {
            fail "$name holds no lvtn (125/44) from [dict get $array cell]"
        }
        if {[dict get $array partner] in $neighbours && [dict get $area hvtp] <= 0} {
            fail "$name holds no hvtp (78/44) from [dict get $array partner]"
        }
        set places [list]
        foreach place $placements {
            if {[dict get $place array] eq $name} {
                lappend places $place
            }
        }
        if {![llength $places]} {
            fail "magic listed no placements for $name"
        }
        set found [list]
        foreach item [read_report [file join $folder $name.lyrdb] $name] {
            lassign $item rule pair
            lassign $pair first second
            lassign $first x1 y1 x2 y2
            lassign $second x3 y3 x4 y4
            set x [expr {(min($x1, $x2, $x3, $x4) + max($x1, $x2, $x3, $x4)) / 2.0}]
            set y [expr {(min($y1, $y2, $y3, $y4) + max($y1, $y2, $y3, $y4)) / 2.0}]
            lappend found [list $rule $y $x [format "VIOLATION %s %s %.3f um at (%.3f, %.3f): %s / %s" \
                $name $rule [spacing $pair] $x $y [owner $first $places] [owner $second $places]]]
        }
        set found [lsort -index 0 [lsort -real -index 2 [lsort -real -index 1 $found]]]
        foreach entry [lrange $found 0 [expr {$shown - 1}]] {
            puts [lindex $entry 3]
        }
        if {[llength $found] > $shown} {
            puts "VIOLATION $name: [expr {[llength $found] - $shown}] more in [file join $folder $name.lyrdb]"
        }
        incr violations [llength $found]
    }

    # Summary
    lassign [junctions $placements $cells] side rail
    puts [format "lvtn_hvtp: %d arrays, %d side junctions, %d rail junctions, %d violations" \
        [llength $arrays] $side $rail $violations]
    if {$violations} {
        puts "lvtn_hvtp: FAIL"
        return 1
    }
    puts "lvtn_hvtp: PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {lvtn_hvtp::check $::argv} code options]} {
        if {[dict get $options -errorcode] eq "LVTN_HVTP"} {
            puts stderr "lvtn_hvtp: error: $code"
        } else {
            puts stderr "lvtn_hvtp: error: [dict get $options -errorinfo]"
        }
        exit 2
    }
    exit $code
}
