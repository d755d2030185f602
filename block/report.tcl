# ============================================================================
# report.tcl           dump of the routed block for block/summary.tcl
# ============================================================================
# usage: openroad -no_init -exit block/report.tcl, with ODB and DUMP set

read_db $::env(ODB)
set block [ord::get_db_block]
set units [$block getDefUnits]
set handle [open $::env(DUMP) w]

puts $handle "UNITS $units"
set die [$block getDieArea]
puts $handle "DIE [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
set core [$block getCoreArea]
puts $handle "CORE [$core xMin] [$core yMin] [$core xMax] [$core yMax]"

# One line an instance: name, master, size, kind and its signal pins
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set pins [list]
    foreach term [$inst getITerms] {
        set net [$term getNet]
        if {$net eq "NULL" || [$net getSigType] ni {SIGNAL CLOCK}} {
            continue
        }
        lappend pins "[[$term getMTerm] getName]=[$net getName]"
    }
    puts $handle [list INST [$inst getName] [$master getName] [$master getWidth] \
        [$master getHeight] [$master getType] {*}$pins]
}
close $handle
