package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl icarus.tcl]

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] icarus-test-[pid]]

test icarus-1.1 {known answer with a plusarg} {
    set log [::icarus::run [list [file join $cases icarus_answer.sv]] [file join $scratch answer] +scale=2 {answer ratio}]
    list [::icarus::figure $log answer] [::icarus::figure $log ratio]
} {84 0.125}

test icarus-1.2 {a compile error fails} -body {
    ::icarus::run [list [file join $cases icarus_syntax.sv]] [file join $scratch syntax]
} -returnCodes error -match glob -result {iverilog failed:*syntax error*}

test icarus-1.3 {a missing figure fails} -body {
    ::icarus::run [list [file join $cases icarus_answer.sv]] [file join $scratch missing] {} {answer failures}
} -returnCodes error -result {no line "failures = ..." in the simulation log}

test icarus-1.4 {a fatal error fails} -body {
    ::icarus::run [list [file join $cases icarus_answer.sv]] [file join $scratch fatal] +fail {answer}
} -returnCodes error -match glob -result {vvp exited with an error:*FATAL*failure requested*}

test icarus-1.5 {an error line fails although vvp exits with 0} -body {
    ::icarus::run [list [file join $cases icarus_answer.sv]] [file join $scratch error] +error {answer}
} -returnCodes error -match glob -result {simulation reported an error: ERROR:*error requested}

test icarus-1.6 {a figure printed twice fails} -body {
    ::icarus::figure "answer = 1\nanswer = 2" answer
} -returnCodes error -result {"answer" is printed 2 times in the simulation log}

test icarus-1.7 {a figure that is not a number fails} -body {
    ::icarus::figure "answer = x" answer
} -returnCodes error -result {answer is not a number: "x"}

file delete -force $scratch
cleanupTests
