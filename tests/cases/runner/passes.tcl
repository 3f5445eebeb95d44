source [file join [file dirname [info script]] .. .. harness.tcl]
case "one passes" {expect {1 == 1}}
harness::report
