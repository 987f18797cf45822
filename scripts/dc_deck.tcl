package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts dc_netlist.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# Run a deck that measures at DC on the drawn blocks without their
# capacitors, and print its figures as ngspice echoed them.
proc run {deck} {
    global root

    set directory [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [dc_netlist::write [setting SIGNOFF_NETLIST] [file join $directory cells_dc.spice] {thistle_core thistle_buffer thistle_bias}]

    # deck
    if {![file readable $deck]} {
        error "no deck at $deck"
    }
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set body [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        lappend body [string map [list {$ROOT} $root] $line]
    }
    set path [file join $directory [file tail $deck]]
    set channel [open $path w]
    puts $channel [join $body \n]
    close $channel

    # models
    set models [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set init {}
    foreach library {psp103 psp103_nqs r3_cmc mosvar} {
        set file [file join $models $library.osdi]
        if {![file readable $file]} {
            error "OSDI library $file is missing"
        }
        lappend init "osdi $file"
    }
    set channel [open [file join $directory .spiceinit] w]
    puts $channel [join $init \n]
    close $channel

    # run
    cd $directory
    set status [catch {exec ngspice -b [file tail $path] 2>@1} output]
    set channel [open [file join $directory run.log] w]
    puts $channel $output
    close $channel
    set figures {}
    set errors {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            lappend figures "$name = $value"
        } elseif {[regexp {^error: } $line] || [regexp {^Error} $line]} {
            lappend errors $line
        }
    }
    if {$status || [llength $errors]} {
        error "ngspice failed on [file tail $path]: [join [lrange $errors 0 2] {; }]"
    }
    return $figures
}

if {[llength $argv] != 1} {
    puts "dc_deck: usage: tclsh scripts/dc_deck.tcl DECK"
    exit 1
}
if {[catch {run [lindex $argv 0]} figures]} {
    puts "dc_deck: $figures"
    exit 1
}
puts [join $figures \n]
