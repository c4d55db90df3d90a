namespace eval liberty {
    # A block comment holds no "*/". A lone quote, or a slash that opens a
    # comment which never closes, falls through to the last branch.
    variable token {/\*(?:[^*]|\*+[^*/])*\*+/|//[^\n]*|"(?:[^"\\\n]|\\.)*"|\\[ \t]*\n|[{}();:,]|(?:[^\s{}();:,"\\/\[]|\[[^\]\s]*\]|/(?![*/]))+|\S}
}

# READING
# A group is a dict of kind, name (its arguments), file, line, attributes
# (the simple ones), complex (each occurrence's arguments) and groups. Only
# the part of Liberty that our libraries and the kit's use is read.
proc liberty::read {path} {
    variable token
    variable file $path
    variable items {}
    variable position 0
    variable newlines

    if {[catch {open $path} channel]} {error "liberty: cannot read $path"}
    set text [string map {\r\n \n} [::read $channel]]
    close $channel
    set newlines [lmap pair [regexp -all -inline -indices \n $text] {lindex $pair 0}]

    foreach pair [regexp -all -inline -indices $token $text] {
        lassign $pair start end
        set word [string range $text $start $end]
        switch -glob -- $word {
            {/\**} - {//*} - {\\*} {
                if {$word eq "\\"} {fail $start "a backslash that continues no line"}
            }
            / {
                if {[string index $text $end+1] eq "*"} {fail $start "unterminated comment"}
                lappend items word / $start
            }
            {"} {fail $start "unterminated string"}
            {"*} {lappend items string [regsub -all {\\[ \t]*\n} [string range $word 1 end-1] ""] $start}
            "\{" - "\}" - ( - ) - ; - : - , {lappend items $word $word $start}
            default {lappend items word $word $start}
        }
    }

    if {![llength $items]} {error "liberty: $path: no library group"}
    set library [statement {}]
    if {![dict exists $library kind] || [dict get $library kind] ne "library"} {
        fail [lindex $items 2] "the file must hold one library group"
    }
    if {[peek] eq "\}"} {fail [lindex $items $position+2] "a closing brace with no group to close"}
    if {[peek] ne ""} {fail [lindex $items $position+2] "text after the library group"}
    set items {}
    return $library
}

proc liberty::line {offset} {
    variable newlines
    expr {[lsearch -bisect -integer $newlines $offset] + 2}
}

proc liberty::fail {offset message} {
    variable file
    error "liberty: $file:[line $offset]: $message"
}

# the next item as {kind text offset}, or an error at the end of the file
proc liberty::take {wanted} {
    variable items
    variable position
    if {$position >= [llength $items]} {
        fail [lindex $items end] "the file ends where $wanted is expected"
    }
    set item [lrange $items $position $position+2]
    incr position 3
    return $item
}

proc liberty::peek {} {
    variable items
    variable position
    lindex $items $position
}

# One attribute or group, added to the dict of its parent
proc liberty::statement {parent} {
    variable file
    lassign [take "a name"] kind name start
    if {$kind ne "word"} {fail $start "'$name' where a name is expected"}
    lassign [take "':' or '('"] kind text offset
    switch -- $kind {
        : {
            lassign [take "a value"] kind value offset
            if {$kind ni {word string}} {fail $offset "'$value' where the value of $name is expected"}
            if {[peek] eq ";"} {take ";"}
            dict set parent attributes $name $value
            return $parent
        }
        ( {}
        default {fail $offset "'$text' after $name, where ':' or '(' is expected"}
    }

    set arguments {}
    if {[peek] eq ")"} {
        take ")"
    } else {
        while 1 {
            lassign [take "an argument of $name"] kind value offset
            if {$kind ni {word string}} {fail $offset "'$value' where an argument of $name is expected"}
            lappend arguments $value
            lassign [take "',' or ')'"] kind text offset
            if {$kind eq ")"} break
            if {$kind ne ","} {fail $offset "'$text' in the arguments of $name"}
        }
    }

    if {[peek] ne "\{"} {
        if {[peek] eq ";"} {take ";"}
        set occurrences {}
        if {[dict exists $parent complex $name]} {set occurrences [dict get $parent complex $name]}
        dict set parent complex $name [lappend occurrences $arguments]
        return $parent
    }

    take "\{"
    set group [dict create kind $name name $arguments file $file line [line $start] \
        attributes {} complex {} groups {}]
    while 1 {
        if {[peek] eq ""} {fail $start "$name ([join $arguments {, }]) has no closing brace"}
        if {[peek] eq "\}"} {
            take "\}"
            break
        }
        set group [statement $group[set group {}]]
    }
    if {$parent eq ""} {return $group}
    dict lappend parent groups $group
    return $parent
}

# ACCESS
proc liberty::children {group kind {name ""}} {
    lmap child [dict get $group groups] {
        if {[dict get $child kind] ne $kind} continue
        if {$name ne "" && $name ni [dict get $child name]} continue
        set child
    }
}

proc liberty::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        error "liberty: [where $group]: [dict get $group kind] has no $name"
    }
    dict get $group attributes $name
}

proc liberty::where {group} {
    return "[dict get $group file]:[dict get $group line]"
}

proc liberty::one {group kind name} {
    set found [children $group $kind $name]
    if {[llength $found] != 1} {
        set count [expr {[llength $found] ? "[llength $found] groups" : "no group"}]
        error "liberty: [where $group]: $count $kind ($name) in [dict get $group kind] ([dict get $group name])"
    }
    lindex $found 0
}

proc liberty::cell {library cell} {
    one $library cell $cell
}

# Each timing arc of a cell's outputs as {pin related sense type}
proc liberty::arcs {library cell} {
    set arcs {}
    foreach pin [children [liberty::cell $library $cell] pin] {
        foreach timing [children $pin timing] {
            set attributes [dict get $timing attributes]
            foreach related [attribute $timing related_pin] {
                foreach name [dict get $pin name] {
                    lappend arcs [list $name $related \
                        [expr {[dict exists $attributes timing_sense] ? [dict get $attributes timing_sense] : ""}] \
                        [expr {[dict exists $attributes timing_type] ? [dict get $attributes timing_type] : "combinational"}]]
                }
            }
        }
    }
    return $arcs
}

# TABLES
proc liberty::numbers {group text} {
    set list [split [string map {" " "" \t "" \n ""} $text] ,]
    foreach number $list {
        if {![string is double -strict $number]} {
            error "liberty: [where $group]: '$number' in [dict get $group kind] is not a number"
        }
    }
    return $list
}

proc liberty::index {group template number} {
    foreach source [list $group $template] {
        if {[dict exists $source complex index_$number]} {
            set occurrences [dict get $source complex index_$number]
            if {[llength $occurrences] != 1 || [llength [lindex $occurrences 0]] != 1} {
                error "liberty: [where $source]: index_$number must be one quoted list"
            }
            set index [numbers $source [lindex $occurrences 0 0]]
            foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
                if {$high <= $low} {error "liberty: [where $source]: index_$number does not rise"}
            }
            return $index
        }
    }
    error "liberty: [where $group]: [dict get $group kind] has no index_$number, nor has its template"
}

# {index_1 index_2 values} with index_1 the input slew and index_2 the load,
# whichever order the template gives them in
proc liberty::table {library cell pin related kind} {
    set output [one [liberty::cell $library $cell] pin $pin]
    set found {}
    foreach timing [children $output timing] {
        if {$related in [attribute $timing related_pin]} {lappend found {*}[children $timing $kind]}
    }
    if {[llength $found] != 1} {
        set count [expr {[llength $found] ? [llength $found] : "no"}]
        error "liberty: [where $output]: $count $kind tables from $related to $pin in $cell"
    }
    set group [lindex $found 0]

    set name [lindex [dict get $group name] 0]
    set template [one $library lu_table_template $name]
    set variables [list [attribute $template variable_1] [attribute $template variable_2]]
    switch -- $variables {
        {input_net_transition total_output_net_capacitance} {set swapped 0}
        {total_output_net_capacitance input_net_transition} {set swapped 1}
        default {error "liberty: [where $template]: a table over $variables is not a delay table"}
    }
    set first [index $group $template 1]
    set second [index $group $template 2]

    if {![dict exists $group complex values] || [llength [dict get $group complex values]] != 1} {
        error "liberty: [where $group]: $kind needs one values attribute"
    }
    set rows [lmap row [lindex [dict get $group complex values] 0] {numbers $group $row}]
    if {[llength $rows] != [llength $first]} {
        error "liberty: [where $group]: $kind holds [llength $rows] rows for the [llength $first] points of index_1"
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {
            error "liberty: [where $group]: a row of $kind holds [llength $row] values for the [llength $second] points of index_2"
        }
    }

    if {!$swapped} {return [list $first $second $rows]}
    set columns {}
    for {set column 0} {$column < [llength $second]} {incr column} {
        lappend columns [lmap row $rows {lindex $row $column}]
    }
    return [list $second $first $columns]
}

# Interval of index that holds value, and the share of the way across it
proc liberty::bracket {index value what} {
    if {![string is double -strict $value]} {error "liberty: $what '$value' is not a number"}
    set last [expr {[llength $index] - 1}]
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "liberty: $what $value lies outside the table's [lindex $index 0] to [lindex $index end]"
    }
    if {$last == 0} {return {0 0.0}}
    for {set i 0} {$i < $last - 1} {incr i} {
        if {$value <= [lindex $index $i+1]} break
    }
    set low [lindex $index $i]
    list $i [expr {($value - $low) / double([lindex $index $i+1] - $low)}]
}

# Bilinear within the grid, and no extrapolation past it
proc liberty::lookup {table slew load} {
    lassign $table first second values
    lassign [bracket $first $slew slew] row across
    lassign [bracket $second $load load] column up
    set next_row [expr {min($row + 1, [llength $first] - 1)}]
    set next_column [expr {min($column + 1, [llength $second] - 1)}]
    set corner00 [lindex $values $row $column]
    set corner10 [lindex $values $next_row $column]
    set corner01 [lindex $values $row $next_column]
    set corner11 [lindex $values $next_row $next_column]
    expr {(1 - $across) * (1 - $up) * $corner00 + $across * (1 - $up) * $corner10
          + (1 - $across) * $up * $corner01 + $across * $up * $corner11}
}
