# LEF abstract of a row cell

proc fail {message} {
    puts stderr "write_lef: $message"
    exit 1
}

proc script_arguments {} {
    global argv
    set script [file tail [info script]]
    set start [lsearch -exact [lmap word $argv {file tail $word}] $script]
    if {$start < 0} {
        fail "cannot find $script among Magic's arguments"
    }
    return [lrange $argv [expr {$start + 1}] end]
}

proc parse {words} {
    set options [dict create class CORE gds "" lef "" pins {}]
    if {[llength $words] == 0 || [string match -* [lindex $words 0]]} {
        fail "usage: magic -dnull -noconsole -rcfile KIT.magicrc scripts/write_lef.tcl CELL\
            \[-class CLASS\] \[-gds FILE\] \[-lef FILE\] PIN\[:DIRECTION\] ...\
            (DIRECTION is input, output, inout, power, ground or bias; VDD and VSS may be bare)"
    }
    dict set options cell [lindex $words 0]
    set rest [lrange $words 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest word]
        if {$word in {-class -gds -lef}} {
            if {![llength $rest]} {
                fail "$word needs a value"
            }
            set rest [lassign $rest value]
            dict set options [string range $word 1 end] $value
            continue
        }
        lassign [split $word :] name direction
        if {$direction eq ""} {
            if {$name ni {VDD VSS}} {
                fail "pin $name needs a direction ($name:input or $name:output)"
            }
            set direction [dict get {VDD power VSS ground} $name]
        }
        if {$direction ni {input output inout power ground bias}} {
            fail "pin $name has direction '$direction'; use input, output, inout, power, ground or bias"
        }
        if {[dict exists [dict get $options pins] $name]} {
            fail "pin $name is given twice"
        }
        dict set options pins $name $direction
    }
    set cell [dict get $options cell]
    if {[dict get $options gds] eq ""} {
        dict set options gds build/gds/$cell.gds
    }
    if {[dict get $options lef] eq ""} {
        dict set options lef build/lef/$cell.lef
    }
    if {![dict size [dict get $options pins]]} {
        fail "no pins are given for $cell"
    }
    return $options
}

proc ports_drawn {} {
    set found {}
    set index [port first]
    while {$index ne "" && $index >= 0} {
        lappend found [port $index name]
        set next [port $index next]
        if {$next eq "" || $next == $index} {
            break
        }
        set index $next
    }
    return $found
}

proc write_abstract {options} {
    set cell [dict get $options cell]
    set gds [dict get $options gds]
    set pins [dict get $options pins]

    # read the layout
    if {![file readable $gds]} {
        fail "$gds does not exist"
    }
    puts "write_lef: reading $cell from $gds"
    crashbackups stop
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} {
        fail "$gds holds no cell $cell"
    }
    load $cell
    select top cell

    # take the size from the prBoundary (189/4), which Magic reads as FIXED_BBOX
    if {[catch {property FIXED_BBOX} outline] || [llength $outline] != 4} {
        fail "$cell has no prBoundary (189/4), so its LEF would have no true SIZE"
    }

    # Move every pin to a spare index before numbering them in the order given, so that
    # no two ports ever share an index. Labels that Magic did not read as ports are made ports.
    set drawn [ports_drawn]
    set number 0
    dict for {name direction} $pins {
        incr number
        if {$name ni $drawn} {
            select clear
            findlabel $name
            if {[catch {port make [expr {1000 + $number}]}] || [port $name index] eq ""} {
                fail "$cell has no label $name on its metal"
            }
        } else {
            port $name index [expr {1000 + $number}]
        }
    }

    # refuse ports that were not asked for
    foreach name [ports_drawn] {
        if {![dict exists $pins $name]} {
            fail "$cell has a port $name that is not among the pins given"
        }
    }

    # number the pins and give each its direction and use
    set number 0
    dict for {name direction} $pins {
        incr number
        puts "write_lef: pin $number $name $direction"
        port $name index $number
        switch $direction {
            input  { port $name class input; port $name use signal }
            output { port $name class output; port $name use signal }
            inout  { port $name class bidirectional; port $name use signal }
            power  { port $name class bidirectional; port $name use power; port $name shape abutment }
            ground { port $name class bidirectional; port $name use ground; port $name shape abutment }
            bias   { port $name class input; port $name use ground }
        }
    }

    # set the macro's class, site and symmetry
    property LEFclass [dict get $options class]
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    # write the abstract, which holds no date
    set lef [dict get $options lef]
    file mkdir [file dirname $lef]
    file delete -force $lef
    lef write $lef
    if {![file exists $lef]} {
        fail "Magic wrote no $lef"
    }
    puts "write_lef: wrote $lef ([dict size $pins] pins)"
}

if {[catch {write_abstract [parse [script_arguments]]} problem]} {
    fail $problem
}
quit -noprompt
