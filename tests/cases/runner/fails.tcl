source [file join [file dirname [info script]] .. .. harness.tcl]
case "one passes" {expect {1 == 1}}
case "one fails" {expect {1 == 2}}
harness::report
