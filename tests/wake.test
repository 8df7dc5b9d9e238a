# ======================================================================
# wake.test  Held values after a wake from power-down
# ======================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A log as the wake bench prints it: pd falls at 23 us
set log {read 2.24E-05 error_mv -799.99
read 2.29E-05 error_mv -799.99
read 2.34E-05 error_mv -638.99
read 2.39E-05 error_mv -2.7342
read 2.44E-05 error_mv -0.0251
read 2.49E-05 error_mv 0.1151
read 2.54E-05 error_mv 0.1383
Note: Simulation executed from .control section}

test wake-1.1 {every read is taken, in order} -body {
    wake::reads $log 7
} -result {2.24E-05 -799.99 2.29E-05 -799.99 2.34E-05 -638.99 2.39E-05 -2.7342 2.44E-05 -0.0251 2.49E-05 0.1151 2.54E-05 0.1383}

test wake-1.2 {a missing read fails} -body {
    wake::reads $log 8
} -returnCodes error -result {7 held values, not 8}

test wake-1.3 {a garbled read fails} -body {
    wake::reads "read 2.44E-05 error_mv 0.02\nread 2.49E-05 error_mv nan" 2
} -returnCodes error -match glob -result {unreadable held value: read 2.49E-05*}

test wake-1.4 {a read with no error fails} -body {
    wake::reads "read 2.44E-05" 1
} -returnCodes error -match glob -result {unreadable held value*}

test wake-2.1 {the first read from which all are within the limit} -body {
    wake::settled [wake::reads $log 7] 23e-6 1.5
} -result 2.44E-05

test wake-2.2 {a read that leaves the limit again moves the settled time} -body {
    wake::settled {24.4e-6 0.2 24.9e-6 1.6 25.4e-6 -0.3 25.9e-6 0.1} 23e-6 1.5
} -result 25.4e-6

test wake-2.3 {reads before the start are not counted} -body {
    wake::settled {22.4e-6 0.1 23.4e-6 -5.0 23.9e-6 0.4} 23e-6 1.5
} -result 23.9e-6

test wake-2.4 {a last read outside gives no settled time} -body {
    wake::settled {23.4e-6 0.1 23.9e-6 0.2 24.4e-6 -1.6} 23e-6 1.5
} -result {}

test wake-2.5 {the limit counts from the reference} -body {
    wake::settled {8.4e-6 2.0 8.9e-6 3.3 9.4e-6 3.6 9.9e-6 3.1} 0.0 0.3 3.1
} -result 9.9e-6

test wake-3.1 {the worst error keeps its sign} -body {
    wake::worst {24.4e-6 0.25 24.9e-6 -0.61 25.4e-6 0.4} 24e-6
} -result -0.61

test wake-3.2 {the same errors in another order} -body {
    wake::worst {24.4e-6 0.4 24.9e-6 0.25 25.4e-6 -0.61} 24e-6
} -result -0.61

test wake-3.3 {reads before from are left out} -body {
    wake::worst {23.4e-6 -600.0 24.9e-6 0.2 25.4e-6 -0.1} 24e-6
} -result 0.2

test wake-3.4 {no read at or after from fails} -body {
    wake::worst {23.4e-6 0.1} 24e-6
} -returnCodes error -match glob -result {no held value at or after 24e-6}

cleanupTests
