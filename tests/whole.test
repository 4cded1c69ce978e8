package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches whole.tcl]

# a stand-in for ngspice, first on PATH. It marks its folder as started and
# waits up to 5 s for the folders named in WAIT_FOR, so a test of two runs
# fails unless both are running at once. The folder's name picks the outcome.
set scratch [file join [temporaryDirectory] thalix-whole-[pid]]
file mkdir [file join $scratch bin]
set fake [file join $scratch bin ngspice]
set channel [open $fake w]
puts $channel {#!/bin/sh
test -f whole.sp || exit 3
touch started
for other in $WAIT_FOR; do
    tries=0
    while [ ! -f "$other/started" ]; do
        tries=$((tries + 1))
        if [ $tries -gt 50 ]; then echo "$other never started"; exit 4; fi
        sleep 0.1
    done
done
case "$(basename "$(pwd)")" in
    failing) echo "doAnalyses: TRAN: Timestep too small"; exit 1 ;;
    erring) echo "Error: no such vector v(xadc.top1p)" ;;
    silent) ;;
    *) echo "codes" > codes.txt ;;
esac
echo "power_mw = 0.77"
echo "note on stderr" >&2
}
close $channel
file attributes $fake -permissions 0755
set env(PATH) "[file join $scratch bin]:$env(PATH)"
set env(WAIT_FOR) {}

set options [dict create stop 200e-9 amplitude 0.53 frequency 1.875e6 phase_deg 17 pd_release never cal 16]

proc fresh {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    cd $folder
    return $folder
}

test whole-1.1 {one run in the current folder} {
    fresh single
    set log [::whole::run . h.spice n.spice $options]
    list [file exists whole.sp] [file exists codes.txt] [string match "*power_mw = 0.77*note on stderr*" $log]
} {1 1 1}

test whole-1.2 {two runs side by side in their own folders} {
    fresh pair
    set env(WAIT_FOR) {../first ../second}
    set runs [list [::whole::start . h.spice n.spice $options first] \
        [::whole::start . h.spice n.spice [dict replace $options phase_deg 197] second]]
    set logs [::whole::finish $runs]
    set env(WAIT_FOR) {}
    set channel [open [file join second whole.sp] r]
    set deck [read $channel]
    close $channel
    list [llength $logs] [file exists first/codes.txt] [file exists second/codes.txt] \
        [regexp {sin\(0.8 \S+ 1.875e6 0 0 197\)} $deck] [file tail [pwd]]
} {2 1 1 1 pair}

test whole-1.3 {a failed second run fails, and the first still ends} -body {
    fresh failed
    set runs [list [::whole::start . h.spice n.spice $options first] [::whole::start . h.spice n.spice $options failing]]
    ::whole::finish $runs
} -returnCodes error -result {ngspice failed on failing/whole.sp: child process exited abnormally}

test whole-1.4 {an error line in the log fails} -body {
    fresh error
    ::whole::finish [list [::whole::start . h.spice n.spice $options erring] [::whole::start . h.spice n.spice $options first]]
} -returnCodes error -result {erring/whole.log: Error: no such vector v(xadc.top1p)}

test whole-1.5 {a run that writes no codes fails} -body {
    fresh missing
    ::whole::run . h.spice n.spice $options silent
} -returnCodes error -result {the whole-circuit run in silent wrote no codes.txt}

test whole-1.6 {both failures are named} -body {
    fresh both
    ::whole::finish [list [::whole::start . h.spice n.spice $options failing] [::whole::start . h.spice n.spice $options silent]]
} -returnCodes error -match glob -result {ngspice failed on failing/whole.sp*; the whole-circuit run in silent wrote no codes.txt}

# power window

test whole-2.1 {power averaged to the stop by default} {
    set deck [::whole::deck . h.spice n.spice [dict replace $options power_from 100e-9]]
    regexp -inline {meas tran power_avg avg power from=\S+ to=\S+} $deck
} {{meas tran power_avg avg power from=100e-9 to=2e-07}}

test whole-2.2 {power averaged over whole frames} {
    set deck [::whole::deck . h.spice n.spice [dict replace $options power_from 100e-9 power_to 150e-9]]
    regexp -inline {meas tran power_avg avg power from=\S+ to=\S+} $deck
} {{meas tran power_avg avg power from=100e-9 to=1.5e-07}}

cd $root
file delete -force $scratch
cleanupTests
