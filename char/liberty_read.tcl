# a reader of Liberty text into nested groups
# A group is {group NAME ARGS STATEMENTS}, a simple attribute {simple NAME
# VALUE} and a complex one {complex NAME ARGS}.

namespace eval liberty_read {}

proc liberty_read::tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all {\\\n} $text " "]
    set tokens {}
    set line 1
    set position 0
    set length [string length $text]
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
            continue
        }
        if {[string is space $char]} {
            incr position
            continue
        }
        if {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list $char $char $line]
            incr position
            continue
        }
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$position + 1}]]
            if {$end < 0} {
                error "liberty: a string that does not end, line $line"
            }
            set string [string range $text [expr {$position + 1}] [expr {$end - 1}]]
            incr line [regexp -all {\n} $string]
            lappend tokens [list string $string $line]
            set position [expr {$end + 1}]
            continue
        }
        if {![regexp -start $position {\A[^\s(){}:;,"]+} $text word]} {
            error "liberty: a character that is not read, line $line"
        }
        lappend tokens [list word $word $line]
        incr position [string length $word]
    }
    return $tokens
}

proc liberty_read::parse {text} {
    variable stream [tokens $text]
    variable at 0
    set statements [statements 0]
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group"} {
        error "liberty: the text is not one library group"
    }
    return [lindex $statements 0]
}

proc liberty_read::peek {} {
    variable stream
    variable at
    return [lindex $stream $at]
}

proc liberty_read::take {{kind ""}} {
    variable stream
    variable at
    if {$at >= [llength $stream]} {
        error "liberty: the text ends inside a statement"
    }
    set token [lindex $stream $at]
    incr at
    if {$kind ne "" && [lindex $token 0] ne $kind} {
        error "liberty: '$kind' expected, '[lindex $token 1]' found, line [lindex $token 2]"
    }
    return $token
}

proc liberty_read::statements {inside} {
    variable stream
    variable at
    set statements {}
    while {$at < [llength $stream]} {
        if {[lindex [peek] 0] eq "\}"} {
            if {!$inside} {
                error "liberty: a '\}' with no group, line [lindex [peek] 2]"
            }
            return $statements
        }
        lappend statements [statement]
    }
    if {$inside} {
        error "liberty: the text ends inside a group"
    }
    return $statements
}

proc liberty_read::statement {} {
    set name [lindex [take word] 1]
    set next [take]
    switch -- [lindex $next 0] {
        : {
            set value [lindex [take] 1]
            take \;
            return [list simple $name $value]
        }
        ( {
            set arguments {}
            while {[lindex [peek] 0] ne ")"} {
                set token [take]
                if {[lindex $token 0] eq ","} {
                    continue
                }
                if {[lindex $token 0] ni {word string}} {
                    error "liberty: '[lindex $token 1]' in the arguments of $name, line [lindex $token 2]"
                }
                lappend arguments [lindex $token 1]
            }
            take )
            if {[lindex [peek] 0] eq "\{"} {
                take \{
                set body [statements 1]
                take \}
                return [list group $name $arguments $body]
            }
            take \;
            return [list complex $name $arguments]
        }
    }
    error "liberty: '[lindex $next 1]' after $name, line [lindex $next 2]"
}

# the groups of one kind directly in a group
proc liberty_read::groups {group kind} {
    set found {}
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $kind} {
            lappend found $statement
        }
    }
    return $found
}

proc liberty_read::attribute {group name} {
    foreach statement [lindex $group 3] {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "liberty: [lindex $group 1] ([lindex $group 2]) has no $name"
}

proc liberty_read::numbers {text} {
    set values {}
    foreach word [split [join $text ,] ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "liberty: not a number in a table: $word"
        }
        lappend values $word
    }
    return $values
}

# the value of a table at one index pair of its own grid
proc liberty_read::lookup {table first second} {
    set index_1 [numbers [attribute $table index_1]]
    set index_2 [numbers [attribute $table index_2]]
    set values [numbers [attribute $table values]]
    set row [lsearch -real $index_1 $first]
    set column [lsearch -real $index_2 $second]
    if {$row < 0 || $column < 0} {
        error "liberty: the table [lindex $table 1] has no point at $first and $second"
    }
    if {[llength $values] != [llength $index_1] * [llength $index_2]} {
        error "liberty: the table [lindex $table 1] has [llength $values] values"
    }
    return [lindex $values [expr {$row * [llength $index_2] + $column}]]
}
