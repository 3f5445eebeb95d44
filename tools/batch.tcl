# Runs the Magic script named by SCRIPT and exits non-zero when it fails, which Magic itself never does
if {![info exists env(SCRIPT)] || ![file readable $env(SCRIPT)]} {
    puts stderr "batch.tcl: SCRIPT is unset or unreadable"
    exit 2
}
if {[catch {source $env(SCRIPT)} message]} {
    puts stderr "$env(SCRIPT): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
