# ----------------------------------------------------------------------------
# cutgates.tcl    flattens a cell and cuts the gates of named nets
# ----------------------------------------------------------------------------
#
# tclsh cutgates.tcl ?-cell NAME? INPUT OUTPUT NET ?NET ...?
#
# The cell (integ1 by default) keeps its ports. Each cut adds a source
# vcut_NET from NET to the new net NET_gate, with dc {cut_NET_dc} and
# ac {cut_NET_ac}, which the including deck sets as parameters.

namespace eval cutgates {
    # Kit subcircuits, kept as leaves
    variable kit_devices {
        sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos sg13_hv_svaricap
        cap_cmim cap_rfcmim rppd rsil rhigh dantenna dpantenna ddnwpsub dpwdnw
        schottky_nbl1 npn13g2 npn13g2_5t npn13g2l npn13g2l_5t npn13g2v
        npn13g2v_5t pnpmpa ntap1 ptap1 isolbox
    }
    # Kit MOS subcircuits, terminals d g s b
    variable kit_mos {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
}

# ------------------------------------------------------------------ reading ---

# Logical lines
# Joins continuation lines and drops comments. Each entry is the number of
# the first physical line, the index of the last one and the text.
proc cutgates::logical_lines {lines} {
    set result {}
    set index 0
    foreach line $lines {
        set text [string trimright $line]
        regsub {\s\$.*$} $text {} text
        if {[regexp {^\s*\*} $text] || [string trim $text] eq ""} {
            incr index
            continue
        }
        if {[string index [string trimleft $text] 0] eq "+"} {
            if {![llength $result]} {
                error "line [expr {$index + 1}]: continuation with nothing to continue"
            }
            lassign [lindex $result end] first last body
            set more [string range [string trimleft $text] 1 end]
            lset result end [list $first $index "$body $more"]
        } else {
            lappend result [list [expr {$index + 1}] $index $text]
        }
        incr index
    }
    return $result
}

# Words of a card
# Braced expressions and quoted strings stay whole, and spaces around = are
# dropped, so that "w = 2u" reads as w=2u.
proc cutgates::words {text number} {
    set words {}
    set word ""
    set depth 0
    set quote 0
    foreach char [split $text ""] {
        if {$quote} {
            append word $char
            if {$char eq "'"} {
                set quote 0
            }
            continue
        }
        switch -- $char {
            "'" { set quote 1; append word $char; continue }
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth < 0} {
                    error "line $number: unbalanced braces"
                }
            }
        }
        if {$depth == 0 && [string is space $char]} {
            if {$word ne ""} {
                lappend words $word
                set word ""
            }
        } else {
            append word $char
        }
    }
    if {$depth != 0 || $quote} {
        error "line $number: unbalanced braces or quotes"
    }
    if {$word ne ""} {
        lappend words $word
    }
    set joined {}
    foreach word $words {
        if {[llength $joined] && ($word eq "=" || [string index $word 0] eq "=" ||
                                  [string index [lindex $joined end] end] eq "=")} {
            lset joined end "[lindex $joined end]$word"
        } else {
            lappend joined $word
        }
    }
    return $joined
}

# SPICE number with an optional scale suffix
proc cutgates::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $word -> value suffix]} {
        error "not a number: $word"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# Netlist
# Returns a dictionary of the physical lines and of every subcircuit: its
# ports, its cards (line number and words) and the physical lines it spans.
# Schematic or extracted integ1 in a netlist file
# The schematic keeps the network around ota1 in a subcircuit of its own,
# which an extracted netlist never has.
proc cutgates::integ1_kind {path} {
    set subckts [dict get [read $path] subckts]
    if {![dict exists $subckts integ1]} {
        error "no subcircuit integ1 in $path"
    }
    if {[dict exists $subckts integ1_network]} {
        return schematic
    }
    return extracted
}

proc cutgates::read {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan

    set subckts [dict create]
    set open ""
    foreach entry [logical_lines $lines] {
        lassign $entry number last text
        set words [words $text $number]
        set card [string tolower [lindex $words 0]]
        switch -- $card {
            .subckt {
                if {$open ne ""} {
                    error "$path:$number: .subckt inside $open"
                }
                if {[llength $words] < 2} {
                    error "$path:$number: .subckt without a name"
                }
                set open [string tolower [lindex $words 1]]
                set ports {}
                set parameters 0
                foreach word [lrange $words 2 end] {
                    if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                        set parameters 1
                        break
                    }
                    lappend ports [string tolower $word]
                }
                set cards {}
                set start [expr {$number - 1}]
            }
            .ends {
                if {$open eq ""} {
                    error "$path:$number: .ends with no open .subckt"
                }
                if {[llength $words] > 1 && [string tolower [lindex $words 1]] ne $open} {
                    error "$path:$number: .ends [lindex $words 1] closes $open"
                }
                set definition [dict create ports $ports parameters $parameters cards $cards \
                                    start $start end $last]
                if {[dict exists $subckts $open]} {
                    set other [dict get $subckts $open]
                    if {[normal $other] ne [normal $definition]} {
                        error "$path:$number: $open is defined twice, differently"
                    }
                } else {
                    dict set subckts $open $definition
                }
                set open ""
            }
            default {
                if {$open ne ""} {
                    lappend cards [list $number $words]
                }
            }
        }
    }
    if {$open ne ""} {
        error "$path: $open has no .ends"
    }
    return [dict create path $path lines $lines subckts $subckts]
}

# Definition without line numbers, for comparing repeated subcircuits
proc cutgates::normal {definition} {
    set cards {}
    foreach card [dict get $definition cards] {
        lappend cards [string tolower [lindex $card 1]]
    }
    return [list [dict get $definition ports] [dict get $definition parameters] $cards]
}

# Element
# Type letter, name, nodes, model or value, and the words after them.
proc cutgates::element {words where} {
    set name [lindex $words 0]
    set type [string tolower [string index $name 0]]
    switch -- $type {
        r - c - l - v - i - b - d { set count 2 }
        m - e - g { set count 4 }
        x {
            set count 0
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                incr count
            }
            incr count -1
            if {$count < 1} {
                error "$where: instance $name has no nodes or no subcircuit"
            }
        }
        default {
            error "$where: unsupported card: [join $words]"
        }
    }
    if {[llength $words] < $count + 2 && $type ne "x"} {
        error "$where: too few fields: [join $words]"
    }
    set nodes [lrange $words 1 $count]
    foreach node $nodes {
        if {![regexp {^[A-Za-z0-9_#.:<>\[\]!/-]+$} $node]} {
            error "$where: not a node name: $node"
        }
    }
    set model [string tolower [lindex $words [expr {$count + 1}]]]
    if {$type eq "x" && $model eq ""} {
        error "$where: instance $name names no subcircuit"
    }
    return [dict create type $type name $name \
                nodes [string tolower $nodes] model $model \
                rest [lrange $words [expr {$count + 1}] end]]
}

# ----------------------------------------------------------------- flatten ---

# Leaf elements of a cell, every net named from the cell's own level
# Nets of an inner instance x1 are named x1_n, as the extraction names them;
# devices get the type letter, the instance path and their own name.
proc cutgates::flatten {netlist cell} {
    set cell [string tolower $cell]
    set subckts [dict get $netlist subckts]
    if {![dict exists $subckts $cell]} {
        error "no subcircuit $cell in [dict get $netlist path]"
    }
    set ports [dict get $subckts $cell ports]
    if {[dict get $subckts $cell parameters]} {
        error "$cell: subcircuit parameters are not supported"
    }
    set map [dict create 0 0]
    foreach port $ports {
        dict set map $port $port
    }
    set leaves {}
    expand $netlist $cell $map "" leaves {}
    return $leaves
}

proc cutgates::expand {netlist cell map prefix leavesVar stack} {
    upvar 1 $leavesVar leaves
    variable kit_devices
    set path [dict get $netlist path]
    if {[lsearch -exact $stack $cell] >= 0} {
        error "$cell instantiates itself"
    }
    lappend stack $cell
    set subckts [dict get $netlist subckts]
    foreach card [dict get $subckts $cell cards] {
        lassign $card number words
        set where "$path:$number"
        if {[string index [lindex $words 0] 0] eq "."} {
            error "$where: unsupported card in $cell: [join $words]"
        }
        set item [element $words $where]
        set nodes {}
        foreach node [dict get $item nodes] {
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } else {
                lappend nodes $prefix$node
            }
        }
        set model [dict get $item model]
        set name [string tolower [dict get $item name]]

        if {[dict get $item type] eq "x" && [dict exists $subckts $model]} {
            set inner [dict get $subckts $model]
            set ports [dict get $inner ports]
            if {[dict get $inner parameters] || [llength [dict get $item rest]] > 1} {
                error "$where: parameters of subcircuit $model are not supported"
            }
            if {[llength $ports] != [llength $nodes]} {
                error "$where: $name has [llength $nodes] nodes, $model has [llength $ports] ports"
            }
            set inner_map [dict create 0 0]
            foreach port $ports node $nodes {
                dict set inner_map $port $node
            }
            expand $netlist $model $inner_map $prefix${name}_ leaves $stack
            continue
        }
        if {[dict get $item type] eq "x" && [lsearch -exact $kit_devices $model] < 0} {
            error "$where: missing subcircuit $model (instance $name in $cell)"
        }
        if {$prefix ne ""} {
            set name [dict get $item type]_$prefix$name
        }
        dict set item name $name
        dict set item nodes $nodes
        lappend leaves $item
    }
}

# --------------------------------------------------------------------- cut ---

# Gate of a MOS element, or -1 for any other element
proc cutgates::gate_index {item} {
    variable kit_mos
    set type [dict get $item type]
    if {$type eq "m"} {
        return 1
    }
    if {$type eq "x" && [lsearch -exact $kit_mos [dict get $item model]] >= 0} {
        if {[llength [dict get $item nodes]] != 4} {
            error "[dict get $item name]: a MOS device needs four nodes"
        }
        return 1
    }
    return -1
}

# Moves the gates on each net to NET_gate and adds the cut sources
# Returns the new leaves and a dictionary of the devices cut on each net.
proc cutgates::cut {leaves nets} {
    set nets [string tolower $nets]
    set names {}
    set used {}
    foreach item $leaves {
        lappend names [dict get $item name]
        lappend used {*}[dict get $item nodes]
    }
    set cuts [dict create]
    foreach net $nets {
        dict set cuts $net {}
        foreach taken [list ${net}_gate vcut_$net] {
            if {[lsearch -exact $used $taken] >= 0 || [lsearch -exact $names $taken] >= 0} {
                error "$taken is already in the netlist"
            }
        }
    }

    set result {}
    foreach item $leaves {
        set gate [gate_index $item]
        if {$gate >= 0} {
            set net [lindex [dict get $item nodes] $gate]
            if {[dict exists $cuts $net]} {
                dict set item nodes [lreplace [dict get $item nodes] $gate $gate ${net}_gate]
                dict lappend cuts $net [dict get $item name]
            }
        }
        lappend result $item
    }
    foreach net $nets {
        if {![llength [dict get $cuts $net]]} {
            error "no MOS gate on net $net"
        }
        lappend result [dict create type v name vcut_$net nodes [list ${net}_gate $net] \
                            model dc rest [list dc "\{cut_${net}_dc\}" ac "\{cut_${net}_ac\}"]]
    }
    return [list $result $cuts]
}

# ------------------------------------------------------------------ drains ---

# Drain net of the MOS devices gated by each net of a differential pair
# Returns a dictionary from each net to its drain net. The channel terminal
# that the devices of every net share is the common source, and the other
# one is the drain. The extraction writes drain and source in either order,
# so the card's order is never trusted.
proc cutgates::drains {leaves nets} {
    set nets [string tolower $nets]
    if {[llength $nets] < 2} {
        error "the drains of a pair need its two gate nets"
    }
    set channels [dict create]
    foreach net $nets {
        dict set channels $net {}
    }
    foreach item $leaves {
        set gate [gate_index $item]
        if {$gate < 0} continue
        set nodes [dict get $item nodes]
        set net [lindex $nodes $gate]
        if {![dict exists $channels $net]} continue
        dict set channels $net [lsort -unique [concat [dict get $channels $net] \
                                                   [lindex $nodes 0] [lindex $nodes 2]]]
    }

    set shared {}
    foreach net $nets {
        if {![llength [dict get $channels $net]]} {
            error "no MOS gate on net $net"
        }
    }
    foreach terminal [dict get $channels [lindex $nets 0]] {
        set common 1
        foreach net [lrange $nets 1 end] {
            if {$terminal ni [dict get $channels $net]} {
                set common 0
            }
        }
        if {$common} {
            lappend shared $terminal
        }
    }
    if {[llength $shared] != 1} {
        error "the devices gated by [join $nets {, }] share [llength $shared] channel nets, not one source"
    }

    set result [dict create]
    foreach net $nets {
        set others [lsearch -all -inline -not -exact [dict get $channels $net] [lindex $shared 0]]
        if {[llength $others] != 1} {
            error "the devices gated by $net have [llength $others] drain nets ([join $others { }])"
        }
        dict set result $net [lindex $others 0]
    }
    return $result
}

# Net on the far side of the MOS switches gated by GATE that touch NET
proc cutgates::across {leaves net gate} {
    set net [string tolower $net]
    set gate [string tolower $gate]
    set found {}
    foreach item $leaves {
        set index [gate_index $item]
        if {$index < 0} continue
        set nodes [dict get $item nodes]
        if {[lindex $nodes $index] ne $gate} continue
        set channel [list [lindex $nodes 0] [lindex $nodes 2]]
        if {$net ni $channel} continue
        lappend found {*}[lsearch -all -inline -not -exact $channel $net]
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "the switches on $gate from $net reach [llength $found] nets ([join $found { }]), not one"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------ writing ---

# Card text, folded onto continuation lines
proc cutgates::card {words} {
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "+ $word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# Netlist text with the cell replaced by its flat, cut form
proc cutgates::rewrite {netlist cell leaves nets} {
    set cell [string tolower $cell]
    set definition [dict get $netlist subckts $cell]
    set body {}
    if {[llength $nets]} {
        lappend body "* $cell flattened, gates of [join $nets {, }] cut"
    } else {
        lappend body "* $cell flattened"
    }
    lappend body [card [list .subckt $cell {*}[dict get $definition ports]]]
    foreach item $leaves {
        lappend body [card [list [dict get $item name] {*}[dict get $item nodes] {*}[dict get $item rest]]]
    }
    lappend body ".ends $cell"
    set lines [dict get $netlist lines]
    set text [lreplace $lines [dict get $definition start] [dict get $definition end] {*}[split [join $body \n] \n]]
    return [join $text \n]
}

# One call from file to file; returns the devices cut on each net
proc cutgates::run {input output cell nets} {
    set netlist [read $input]
    set leaves [flatten $netlist $cell]
    lassign [cut $leaves $nets] leaves cuts
    set text [rewrite $netlist $cell $leaves $nets]
    set chan [open $output w]
    puts $chan $text
    close $chan
    return $cuts
}

if {[info exists argv0] && [file tail $argv0] eq "cutgates.tcl"} {
    set cell integ1
    if {[lindex $argv 0] eq "-cell"} {
        set cell [lindex $argv 1]
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh cutgates.tcl ?-cell NAME? INPUT OUTPUT NET ?NET ...?"
        exit 2
    }
    lassign $argv input output
    if {[catch {cutgates::run $input $output $cell [lrange $argv 2 end]} cuts]} {
        puts stderr "cutgates: $cuts"
        exit 1
    }
    dict for {net devices} $cuts {
        puts "$net: [llength $devices] gates cut ([join $devices { }])"
    }
}
