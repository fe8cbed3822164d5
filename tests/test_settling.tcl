# Tests of the settling measurement

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts settling.tcl]
set cases [file join $root tests cases]
set failures 0
set passed 0

# Run the measurement on one case file, or on none, in a scratch folder.
proc measure {case} {
    global script cases
    set folder [file join [pwd] [format "settling_test_%d_%d" [pid] [clock clicks]]]
    file mkdir $folder
    if {$case ne ""} {
        file copy [file join $cases $case] [file join $folder settling.txt]
    }
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh $script 2>@1} output]
    file delete -force $folder
    return [list $failed $output]
}

# Run the measurement on several records, given as case file and record name pairs, naming
# every record on the command line; a name without a case file stays missing.
proc measure_records {pairs names} {
    global script cases
    set folder [file join [pwd] [format "settling_test_%d_%d" [pid] [clock clicks]]]
    file mkdir $folder
    foreach {case name} $pairs {
        file copy [file join $cases $case] [file join $folder $name]
    }
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh $script {*}$names 2>@1} output]
    file delete -force $folder
    return [list $failed $output]
}

# Expect the slowest of several records.
proc expect_slowest {label pairs names expected tolerance} {
    global failures
    lassign [measure_records $pairs $names] failed output
    if {$failed || ![regexp {settle_ns = (\S+)} $output - value]} {
        puts "FAIL $label: no figure ($output)"
        incr failures
        return
    }
    if {abs($value - $expected) > $tolerance} {
        puts "FAIL $label: $value ns, expected $expected ns"
        incr failures
        return
    }
    puts "ok   $label: $value ns"
    incr ::passed
}

# Expect several records to give no figure.
proc expect_records_refused {label pairs names} {
    global failures
    lassign [measure_records $pairs $names] failed output
    if {!$failed || [string match "*settle_ns =*" $output]} {
        puts "FAIL $label: accepted ($output)"
        incr failures
        return
    }
    puts "ok   $label: refused"
    incr ::passed
}

# Expect a figure within a tolerance.
proc expect_value {case expected tolerance} {
    global failures
    lassign [measure $case] failed output
    if {$failed || ![regexp {settle_ns = (\S+)} $output - value]} {
        puts "FAIL $case: no figure ($output)"
        incr failures
        return
    }
    if {abs($value - $expected) > $tolerance} {
        puts "FAIL $case: $value ns, expected $expected ns"
        incr failures
        return
    }
    puts "ok   $case: $value ns"
    incr ::passed
}

# Expect the measurement to fail and print no figure.
proc expect_failure {case} {
    global failures
    lassign [measure $case] failed output
    if {!$failed || [string match "*settle_ns =*" $output]} {
        puts "FAIL [expr {$case eq "" ? "missing record" : $case}]: accepted ($output)"
        incr failures
        return
    }
    puts "ok   [expr {$case eq "" ? "missing record" : $case}]: refused"
    incr ::passed
}

puts "settling measurement tests"

# A 5 ns time constant settles to 0.05% in 5 ln(2000) = 38.0 ns, 10 ns in 76.0 ns.
expect_value settling_exponential.txt 38.005 0.2
expect_value settling_slower.txt 76.009 0.3

# A falling output on a falling control edge gives the same time.
expect_value settling_falling.txt 38.005 0.2

# The later edge of a control pulse is not the step.
expect_value settling_pulse.txt 38.005 0.2

# Records that must give no figure.
expect_failure settling_unsettled.txt
expect_failure settling_flat.txt
expect_failure settling_garbled.txt
expect_failure ""

# Two records: the slower one is the figure, whichever is named first.
set two {settling.txt settling_zero.txt}
expect_slowest "slower second" {settling_exponential.txt settling.txt settling_slower.txt settling_zero.txt} $two 76.009 0.3
expect_slowest "slower first" {settling_slower.txt settling.txt settling_exponential.txt settling_zero.txt} $two 76.009 0.3

# A named record that is missing or garbled voids the figure.
expect_records_refused "second record missing" {settling_exponential.txt settling.txt} $two
expect_records_refused "second record garbled" {settling_exponential.txt settling.txt settling_garbled.txt settling_zero.txt} $two

puts "$passed passed, $failures failed"
if {$failures} {
    exit 1
}
