# Writes the LEF view of one built cell (Magic batch); CELL, CLASS and BUILD come from the environment

set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : [file join $root build]}]

drc off
path search [concat [file join $build mag] [path search]]
load $cell -silent
select top cell
property LEFclass $env(CLASS)
if {[info exists env(SITE)] && $env(SITE) ne ""} {
    property LEFsite $env(SITE)
    property LEFsymmetry "X Y"
}
file mkdir [file join $build lef]
lef write [file join $build lef $cell.lef] {*}[expr {[info exists env(LEF_OPTIONS)] ? $env(LEF_OPTIONS) : ""}]
