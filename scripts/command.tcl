# ----------------------------------------------------------------------------
# command.tcl    run folder, deck and ngspice for command benches
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] cutgates.tcl]

namespace eval command {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Sign-off settings of the run
# Header, netlist and run folder must exist; the mode comes from the header
# or from SIGNOFF_SPEED.
proc command::environment {} {
    global env
    set result [dict create]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
        dict set result $key [file normalize $env($name)]
    }
    foreach key {header netlist} {
        if {![file readable [dict get $result $key]]} {
            error "[dict get $result $key]: missing"
        }
    }
    if {![file isdirectory [dict get $result dir]]} {
        error "[dict get $result dir]: no such folder"
    }
    set chan [open [dict get $result header] r]
    set header [::read $chan]
    close $chan
    if {[regexp -nocase -line {^\s*\.param\s+speed\s*=\s*(\S+)\s*$} $header -> speed]} {
        dict set result extra {}
    } elseif {[info exists env(SIGNOFF_SPEED)]} {
        set speed $env(SIGNOFF_SPEED)
        dict set result extra [list speed $speed]
    } else {
        error "the mode is neither in the header nor in SIGNOFF_SPEED"
    }
    if {![string is double -strict $speed]} {
        error "speed is not a number: $speed"
    }
    dict set result speed $speed
    dict set result options [regexp -all -inline -nocase -line {^\s*\.options?\s.*$} $header]
    return $result
}

# ngspice start-up file of a run folder
# The kit's OSDI models, and the project's root on the include path.
proc command::spiceinit {dir} {
    global env
    variable root
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    set chan [open [file join $dir .spiceinit] w]
    puts $chan "set num_threads=1"
    puts $chan "set ng_nomodcheck"
    puts $chan "set norefvalue"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        set path [file join $osdi $model.osdi]
        if {![file readable $path]} {
            close $chan
            error "$path: missing"
        }
        puts $chan "osdi $path"
    }
    puts $chan "setcs sourcepath = ( \$sourcepath '$root' )"
    close $chan
}

# Run deck: the template's title, the corner, the cut netlist, any bench
# cards, then the rest
proc command::deck {template path settings netlist {parameters {}} {cards {}}} {
    if {![file readable $template]} {
        error "$template: missing"
    }
    set chan [open $template r]
    set lines [split [::read $chan] \n]
    close $chan
    set deck [list [lindex $lines 0] ".include [dict get $settings header]"]
    dict for {name value} [dict merge [dict get $settings extra] $parameters] {
        lappend deck ".param $name = $value"
    }
    lappend deck ".include $netlist" {*}$cards {*}[lrange $lines 1 end]
    set chan [open $path w]
    puts $chan [join $deck \n]
    close $chan
}

# One ngspice run in its folder
# Fails on a non-zero exit and on any error line, so that a run that
# stopped early never yields figures.
proc command::ngspice {dir deck log} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log}]
    cd $here
    if {$status} {
        error "ngspice failed on $deck, see $dir/$log"
    }
    check_log [file join $dir $log]
}

# Circuit part of a run deck, all before its first .control block
proc command::circuit {path} {
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "$path: no .control block"
    }
    return [string range $text 0 $start]
}

# Operating point of a deck's circuit as .nodeset cards
# A static bench holds nodes that see only gates, capacitors and 1 Tohm,
# where Newton from zero meets NaN in the kit's models and ngspice falls
# back on a transient operating point. That fallback fails once a 1 F
# holding capacitor sits on such a node, so a run that adds one starts
# from the solution of the circuit alone.
proc command::nodeset {dir deck} {
    set name op_[file rootname $deck]
    set chan [open [file join $dir $name.sp] w]
    puts $chan [circuit [file join $dir $deck]]
    puts $chan ".control\nset wr_singlescale\nset wr_vecnames\nop\nwrdata $name.txt all\n.endc\n.end"
    close $chan
    ngspice $dir $name.sp $name.log

    set chan [open [file join $dir $name.txt] r]
    set lines [split [string trim [::read $chan]] \n]
    close $chan
    if {[llength $lines] != 2} {
        error "$dir/$name.txt: expected a header and one row"
    }
    lassign $lines names values
    if {[llength $values] != [llength $names]} {
        error "$dir/$name.txt: [llength $names] names and [llength $values] values"
    }
    set cards {}
    foreach node $names value $values {
        if {[string match "*#*" $node]} continue
        if {![string is double -strict $value]} {
            error "$dir/$name.txt: $node has the value $value"
        }
        lappend cards ".nodeset v($node)=$value"
    }
    return $cards
}

# Deck of another run on the same circuit: extra cards, then a control file
proc command::variant {dir deck variant cards control} {
    if {![file readable $control]} {
        error "$control: missing"
    }
    set chan [open [file join $dir $variant] w]
    puts $chan [circuit [file join $dir $deck]]
    puts $chan [join $cards \n]
    puts $chan ".include $control\n.end"
    close $chan
}

# Output of a command bench
# Every line names the integ1 the bench read. The context lines come before
# any failure and the notes after; a failure withholds every figure and
# exits non-zero.
proc command::report {bench source cuts figures failures {context {}} {notes {}}} {
    dict for {net devices} $cuts {
        puts "cut $net: [join $devices { }] $source"
    }
    dict for {name value} $context {
        puts "$name: $value $source"
    }
    if {[llength $failures]} {
        foreach failure $failures {
            puts "ERROR: $failure $source"
        }
        puts "ERROR: $bench figures withheld"
        exit 1
    }
    dict for {name value} $notes {
        puts "$name: $value $source"
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value] $source"
    }
}

proc command::check_log {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set errors [regexp -all -inline -line {^.*(?:Error|ERROR).*$} $text]
    if {[llength $errors]} {
        error "ngspice reported [lindex $errors 0] ($path)"
    }
    return $text
}

# Cut netlist of a run
proc command::cut {settings nets} {
    set output [file join [dict get $settings dir] integ1_cut.spice]
    set cuts [cutgates::run [dict get $settings netlist] $output integ1 $nets]
    return [list $output $cuts]
}

# Bench current source across the drains of OTA1's input pair
# Returns the card for integ1 as instance PATH and the drain nets. It
# drives drain_i_dc and drain_i_ac into the drain of the device on vgp and
# out of the one on vgn. The drains are found by connectivity and reached
# by hierarchical name, because the extraction leaves them unnamed.
proc command::drain_source {settings path} {
    set leaves [cutgates::flatten [cutgates::read [dict get $settings netlist]] integ1]
    set drains [cutgates::drains $leaves {vgp vgn}]
    set nodes "$path.[dict get $drains vgn] $path.[dict get $drains vgp]"
    return [list "idrain $nodes dc {drain_i_dc} ac {drain_i_ac}" $drains]
}

# Probe of the differential Cs1 top plates, the far side of the p2e switches
# Returns the card, whose output node is top_plates, and the two nets.
proc command::top_probe {settings path} {
    set leaves [cutgates::flatten [cutgates::read [dict get $settings netlist]] integ1]
    set tops [dict create]
    foreach net {vgp vgn} {
        dict set tops $net [cutgates::across $leaves $net p2e]
    }
    set nodes "$path.[dict get $tops vgp] $path.[dict get $tops vgn]"
    return [list "etop top_plates 0 $nodes 1" $tops]
}
