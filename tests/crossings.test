# Corner crossing headers
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root benches crossings.tcl]

test crossings-cold {ss cold keeps ss's models and passives and sets -40 C} -body {
    set h [crossings::header ss_cold]
    list [regexp -line {^\.temp -40$} $h] [regexp -line {^\.param vdd=3.3$} $h] \
        [regexp {rescap/res_high__cap_high\.spice} $h] [regexp {corners/ss\.spice} $h]
} -result {1 1 1 1}

test crossings-hot-low {ff hot at low supply sets 125 C and 3.0 V} -body {
    set h [crossings::header ff_hot_low]
    list [regexp -line {^\.temp 125$} $h] [regexp -line {^\.param vdd=3.0$} $h] [regexp {corners/ff\.spice} $h]
} -result {1 1 1}

test crossings-passives {ss with low R and C swaps both parameter files and both rescap files, and keeps 27 C} -body {
    set h [crossings::header ss_low_rc]
    list [regexp -all {rescap/res_low__cap_low(__lin)?\.spice} $h] [regexp -all {parameters_(res|cap)_low\.spice} $h] \
        [regexp {_high} $h] [regexp -line {^\.temp 27$} $h]
} -result {2 2 0 1}

test crossings-unknown {a crossing that is not in the table stops} -body {
    crossings::header tt_cold_low
} -returnCodes error -result {crossings: no crossing 'tt_cold_low'}

test crossings-bench {a bench that has no crossing figures stops} -body {
    crossings::main {--bench match}
} -returnCodes error -result {crossings: --bench takes sweep, startup, biquad_ac, biquad_headroom, not 'match'}

test crossings-ss-hot {ss hot keeps the supply of ss and sets 125 C} -body {
    set h [crossings::header ss_hot]
    list [regexp -line {^\.temp 125$} $h] [regexp -line {^\.param vdd=3.3$} $h] [regexp {corners/ss\.spice} $h]
} -result {1 1 1}

test crossings-ramp {--ramp belongs to the start-up bench alone} -body {
    crossings::main {--bench sweep --ramp dip}
} -returnCodes error -result {crossings: --ramp is an option of startup}

cleanupTests
