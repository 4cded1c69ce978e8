namespace eval ::icarus {}

proc ::icarus::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a figure printed twice is an error, because the bench would be judged on
# whichever line came last
proc ::icarus::figure {log name} {
    set pattern "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)\\s*$"
    set values {}
    foreach line [split $log \n] {
        if {[regexp $pattern $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no line \"$name = ...\" in the simulation log"
    }
    if {[llength $values] > 1} {
        error "\"$name\" is printed [llength $values] times in the simulation log"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

proc ::icarus::tail {text {count 20}} {
    join [lrange [split $text \n] end-[expr {$count - 1}] end] \n
}

proc ::icarus::run {sources folder {plusargs {}} {expected {}}} {
    if {[llength $sources] == 0} {
        error "no source files to compile"
    }
    foreach source $sources {
        if {![file readable $source]} {
            error "cannot read source file $source"
        }
    }

    # compile
    file mkdir $folder
    set image [file join $folder sim.vvp]
    file delete $image

    set status [catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]
    write_text [file join $folder iverilog.log] $output
    if {$status || ![file exists $image]} {
        error "iverilog failed:\n$output"
    }

    # run with $stop taken as $finish and stdin closed, so that a bench never
    # waits at the interactive prompt
    set status [catch {exec vvp -n $image {*}$plusargs < /dev/null 2>@1} log]
    write_text [file join $folder vvp.log] $log
    if {$status} {
        error "vvp exited with an error:\n[tail $log]"
    }
    foreach line [split $log \n] {
        if {[regexp {^(FATAL|ERROR):} $line]} {
            error "simulation reported an error: $line"
        }
    }
    foreach name $expected {
        figure $log $name
    }
    return $log
}
