# Liberty reader

namespace eval libread {

    # Error with the file and line in front
    proc fail {file line message} {
        error "$file:$line: $message" {} [list LIBREAD $file $line]
    }

    # Split the text into tokens {KIND TEXT LINE}, KIND one of p (a
    # character of {}():;,), s (a string) and w (a word)
    proc tokens {file text} {
        set out {}
        set pos 0
        set line 1
        set end [string length $text]
        while {$pos < $end} {
            set c [string index $text $pos]
            # Skip blanks and count lines
            if {[regexp -start $pos {\A[ \t\r\n]+} $text blank]} {
                incr line [regexp -all \n $blank]
                incr pos [string length $blank]
                continue
            }
            # Join a line continued with a backslash
            if {$c eq "\\"} {
                if {![regexp -start $pos {\A\\[ \t\r]*\n} $text cont]} {
                    fail $file $line "a backslash that does not end the line"
                }
                incr line
                incr pos [string length $cont]
                continue
            }
            # Skip comments
            if {[string range $text $pos [expr {$pos + 1}]] eq "/*"} {
                set close [string first */ $text [expr {$pos + 2}]]
                if {$close < 0} { fail $file $line "a comment that is not closed" }
                incr line [regexp -all \n [string range $text $pos $close]]
                set pos [expr {$close + 2}]
                continue
            }
            if {[string range $text $pos [expr {$pos + 1}]] eq "//"} {
                set nl [string first \n $text $pos]
                set pos [expr {$nl < 0 ? $end : $nl}]
                continue
            }
            if {$c eq "\""} {
                set close [string first \" $text [expr {$pos + 1}]]
                if {$close < 0} { fail $file $line "a string that is not closed" }
                set s [string range $text [expr {$pos + 1}] [expr {$close - 1}]]
                # Drop backslash-newline continuations inside the string
                regsub -all {\\[ \t\r]*\n} $s {} joined
                lappend out [list s $joined $line]
                incr line [regexp -all \n $s]
                set pos [expr {$close + 1}]
                continue
            }
            if {[string first $c "{}():;,"] >= 0} {
                lappend out [list p $c $line]
                incr pos
                continue
            }
            if {[regexp -start $pos {\A[^ \t\r\n{}():;,"\\]+} $text word]} {
                lappend out [list w $word $line]
                incr pos [string length $word]
                continue
            }
            fail $file $line "unexpected character '$c'"
        }
        return $out
    }

    # Complex attributes that may repeat in a group, each entry under its
    # own key, the number of leading arguments given; the kit's
    # sky130_fd_sc_hd Liberty repeats all three
    variable keyed {define 2 voltage_map 1 fanout_length 1}

    # A finite decimal number as a double; else fail naming FILE and LINE.
    # Return the double, not the text: Tcl's expr reads 010 as octal 8.
    proc number {file line what text} {
        set x [string trim $text]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]
            || [scan $x %g value] != 1 || !($value > -Inf && $value < Inf)} {
            fail $file $line "$what has '$x', which is not a finite decimal number"
        }
        return $value
    }

    # Fail on a bare word that Tcl takes for a number but that is no finite
    # decimal (inf, nan, 0x1F, 1e999), so that no caller's expr sees one
    proc plain {file line what t} {
        if {[lindex $t 0] ne "w"} { return }
        set x [lindex $t 1]
        if {[string is double -strict $x]} { number $file $line $what $x }
    }

    # A group's name for messages
    proc title {group} {
        if {[dict get $group type] eq ""} { return "the top of the file" }
        return "[dict get $group type] ([join [dict get $group args] {, }])"
    }

    # Parser state: the tokens, the next one's index, the file
    variable toks {}
    variable at 0
    variable fname ""
    variable lastline 1

    proc peek {} {
        variable toks
        variable at
        if {$at >= [llength $toks]} { return {eof "" -1} }
        return [lindex $toks $at]
    }
    proc next {} {
        variable at
        variable lastline
        set t [peek]
        if {[lindex $t 0] ne "eof"} { incr at; set lastline [lindex $t 2] }
        return $t
    }
    proc is {t kind {text ""}} {
        expr {[lindex $t 0] eq $kind && ($text eq "" || [lindex $t 1] eq $text)}
    }

    # Statements up to a closing brace (inside a group) or the end
    proc statements {group} {
        variable fname
        variable lastline
        while 1 {
            set t [peek]
            if {[is $t eof]} {
                if {[dict get $group type] ne ""} {
                    fail $fname $lastline "group [dict get $group type] ([join [dict get $group args] {, }]) opened on line [dict get $group line] has no closing brace"
                }
                return $group
            }
            if {[is $t p "\}"]} {
                if {[dict get $group type] eq ""} {
                    fail $fname [lindex $t 2] "a closing brace with no open group"
                }
                next
                return $group
            }
            set name [next]
            if {![is $name w]} {
                fail $fname [lindex $name 2] "expected an attribute or group name, found '[lindex $name 1]'"
            }
            set n [lindex $name 1]
            set line [lindex $name 2]
            set t [next]
            if {[is $t p :]} {
                # Simple attribute: one value, then a semicolon
                set v [next]
                if {![is $v w] && ![is $v s]} {
                    fail $fname $line "attribute $n has no value"
                }
                set semi [peek]
                if {![is $semi p ";"]} {
                    fail $fname [lindex $v 2] "missing ';' after attribute $n"
                }
                next
                plain $fname [lindex $v 2] $n $v
                if {[dict exists $group lines $n]} {
                    fail $fname $line "attribute $n given twice in [title $group], on lines [dict get $group lines $n] and $line"
                }
                dict set group attrs $n [lindex $v 1]
                dict set group lines $n $line
            } elseif {[is $t p "("]} {
                lassign [arguments $n $line] args lines kinds
                set t [peek]
                if {[is $t p "\{"]} {
                    next
                    set sub [dict create type $n args $args line $line attrs {} lines {} complex {} groups {}]
                    set sub [statements $sub]
                    dict lappend group groups $sub
                } elseif {[is $t p ";"]} {
                    next
                    foreach a $args l $lines k $kinds { plain $fname $l "${n}(...)" [list $k $a] }
                    once $group $n $args $line
                    dict lappend group complex [list $n $args $line $lines]
                } else {
                    fail $fname $lastline "missing ';' after ${n}(...)"
                }
            } else {
                fail $fname $line "expected ':' or '(' after $n, found '[lindex $t 1]'"
            }
        }
    }

    # Fail when the group already has complex attribute N, or for a keyed
    # one, one with the same key
    proc once {group n given line} {
        variable fname
        variable keyed
        set k [expr {[dict exists $keyed $n] ? [dict get $keyed $n] : 0}]
        foreach c [dict get $group complex] {
            lassign $c name before first
            if {$name ne $n} { continue }
            if {$k && [lrange $before 0 [expr {$k - 1}]] ne [lrange $given 0 [expr {$k - 1}]]} { continue }
            set same [expr {$k ? " with ([join [lrange $given 0 [expr {$k - 1}]] {, }])" : ""}]
            fail $fname $line "${n}(...)$same given twice in [title $group], on lines $first and $line"
        }
    }

    # Arguments of a group or complex attribute, after its '(': {ARGS LINES
    # KINDS}, KINDS w or s of each
    proc arguments {n line} {
        variable fname
        set args {}
        set lines {}
        set kinds {}
        set t [next]
        if {[is $t p ")"]} { return [list $args $lines $kinds] }
        while 1 {
            if {[is $t eof]} {
                fail $fname $line "${n}(...) is not closed at the end of the file"
            }
            if {![is $t w] && ![is $t s]} {
                fail $fname $line "${n}(...) has a bad argument '[lindex $t 1]'"
            }
            lappend args [lindex $t 1]
            lappend lines [lindex $t 2]
            lappend kinds [lindex $t 0]
            set t [next]
            if {[is $t p ")"]} { return [list $args $lines $kinds] }
            if {![is $t p ,]} {
                fail $fname $line "${n}(...) is not closed"
            }
            set t [next]
        }
    }

    # Numbers of a comma list, each a finite decimal
    proc numbers {file line what text} {
        set out {}
        foreach x [split $text ,] { lappend out [number $file $line $what $x] }
        return $out
    }

    # A group's complex attribute: {ARGS LINE LINES} of its first, or ""
    proc complex {group name} {
        foreach c [dict get $group complex] {
            if {[lindex $c 0] eq $name} { return [lrange $c 1 3] }
        }
        return ""
    }

    # A simple attribute, or the default when there is none
    proc attr {group name {default ""}} {
        if {[dict exists $group attrs $name]} { return [dict get $group attrs $name] }
        return $default
    }

    # A simple attribute as a finite number; fails when it is missing
    proc attr_number {lib group name} {
        set file [dict get $lib file]
        if {![dict exists $group attrs $name]} {
            fail $file [dict get $group line] "[title $group] has no $name"
        }
        return [number $file [dict get $group lines $name] $name [dict get $group attrs $name]]
    }

    # Subgroups of one type, and with the first argument NAME if given
    proc groups {group type {name ""}} {
        set out {}
        foreach g [dict get $group groups] {
            if {[dict get $g type] ne $type} { continue }
            if {$name ne "" && [lindex [dict get $g args] 0] ne $name} { continue }
            lappend out $g
        }
        return $out
    }

    # A table's index N as a list of numbers: its own, else its template's
    proc index {lib table n} {
        set file [dict get $lib file]
        set own [complex $table index_$n]
        if {$own ne ""} {
            lassign $own args line
            return [numbers $file $line "[dict get $table type] index_$n" [join $args ,]]
        }
        set tname [lindex [dict get $table args] 0]
        if {$tname eq "" || $tname eq "scalar"} { return {} }
        if {![dict exists $lib templates $tname]} {
            fail $file [dict get $table line] "[dict get $table type] uses template $tname, which the library does not define"
        }
        set from [complex [dict get $lib templates $tname] index_$n]
        if {$from eq ""} { return {} }
        lassign $from args line
        return [numbers $file $line "index_$n of template $tname" [join $args ,]]
    }

    # A table's values as a list of rows, checked against its index sizes
    proc rows {lib table} {
        set file [dict get $lib file]
        set v [complex $table values]
        if {$v eq ""} { fail $file [dict get $table line] "[dict get $table type] has no values" }
        lassign $v args line lines
        set rows {}
        foreach a $args l $lines { lappend rows [numbers $file $l "[dict get $table type] values" $a] }
        set n1 [llength [index $lib $table 1]]
        set n2 [llength [index $lib $table 2]]
        set n3 [llength [index $lib $table 3]]
        # Rows and columns the indexes call for
        if {$n1 == 0} {
            set want [list 1 1]
        } elseif {$n2 == 0} {
            set want [list 1 $n1]
        } elseif {$n3 == 0} {
            set want [list $n1 $n2]
        } else {
            set want [list [expr {$n1 * $n2}] $n3]
        }
        lassign $want nrows ncols
        if {[llength $rows] != $nrows} {
            fail $file $line "[dict get $table type] has [llength $rows] values rows, its index calls for $nrows"
        }
        set r 0
        foreach row $rows l $lines {
            incr r
            if {[llength $row] != $ncols} {
                fail $file $l "[dict get $table type] values row $r is [llength $row] long, its index calls for $ncols"
            }
        }
        return $rows
    }

    # Check every table under a group (a group with values is a table)
    proc check_tables {lib group} {
        foreach g [dict get $group groups] {
            if {[complex $g values] ne ""} { rows $lib $g }
            check_tables $lib $g
        }
    }

    # Read FILE into nested dicts.  A group is a dict: type, args (a list),
    # line, attrs (simple attributes, NAME VALUE), lines (NAME LINE of each
    # simple attribute), complex (a list of {NAME ARGS LINE LINES}, LINES the
    # line of each argument) and groups (a list of groups).  Strings lose
    # their quotes; a values row is one argument.  The library dict also has
    # file and templates (NAME GROUP of each *_template group).  A number
    # that is no finite decimal, an attribute given twice in one group and a
    # template defined twice fail; define, voltage_map and fanout_length may
    # repeat with another key, as lists by nature.  Return the library group
    proc read {file} {
        variable toks
        variable at
        variable fname
        variable lastline
        if {![file isfile $file]} { error "$file: no such Liberty file" {} [list LIBREAD $file 0] }
        set f [open $file r]
        set text [::read $f]
        close $f
        set fname $file
        set toks [tokens $file $text]
        set at 0
        set lastline 1
        set top [statements [dict create type "" args {} line 0 attrs {} lines {} complex {} groups {}]]
        set libs [groups $top library]
        if {[llength $libs] != 1} {
            fail $file 1 "[llength $libs] library groups, not one"
        }
        set lib [lindex $libs 0]
        dict set lib file $file
        # Gather the templates by name; refuse a name two share, for a
        # table could then take either
        dict set lib templates {}
        foreach g [dict get $lib groups] {
            if {![string match *template [dict get $g type]]} { continue }
            set tname [lindex [dict get $g args] 0]
            if {[dict exists $lib templates $tname]} {
                fail $file [dict get $g line] "template $tname defined twice, on lines [dict get $lib templates $tname line] and [dict get $g line]"
            }
            dict set lib templates $tname $g
        }
        check_tables $lib $lib
        return $lib
    }

    # The library's name
    proc name {lib} { return [lindex [dict get $lib args] 0] }

    # One cell's group; fails when the library has no such cell
    proc cell {lib name} {
        set c [groups $lib cell $name]
        if {![llength $c]} { error "[dict get $lib file]: no cell $name" {} [list LIBREAD [dict get $lib file] 0] }
        if {[llength $c] > 1} { fail [dict get $lib file] [dict get [lindex $c 1] line] "cell $name a second time" }
        return [lindex $c 0]
    }

    # A cell's timing groups, as dicts: pin (the output), related_pin,
    # timing_sense, timing_type, when ("" for none), line and tables
    # (TYPE GROUP, one a table type)
    proc timings {lib name} {
        set out {}
        foreach pin [groups [cell $lib $name] pin] {
            foreach t [groups $pin timing] {
                set tables {}
                foreach g [dict get $t groups] {
                    if {[complex $g values] ne ""} { dict set tables [dict get $g type] $g }
                }
                lappend out [dict create pin [lindex [dict get $pin args] 0] \
                    related_pin [attr $t related_pin] timing_sense [attr $t timing_sense] \
                    timing_type [attr $t timing_type combinational] when [attr $t when] \
                    line [dict get $t line] tables $tables]
            }
        }
        return $out
    }

    # A table's value at index point (I, J), 1-based
    proc value {lib table i j} {
        set rows [rows $lib $table]
        if {$i < 1 || $i > [llength $rows] || $j < 1 || $j > [llength [lindex $rows 0]]} {
            fail [dict get $lib file] [dict get $table line] "[dict get $table type] has no point ($i, $j): it is [llength $rows] by [llength [lindex $rows 0]]"
        }
        return [lindex $rows [expr {$i - 1}] [expr {$j - 1}]]
    }
}
