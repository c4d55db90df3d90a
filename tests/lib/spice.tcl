# Model header for test decks at the typical corner, in the form the
# command benches receive from signoff.
proc write_header {path} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set channel [open $path w]
    foreach {file section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                            cornerCAP.lib cap_typ cornerDIO.lib dio_tt} {
        puts $channel ".lib [file join $models $file] $section"
    }
    puts $channel ".temp 25"
    close $channel
    return $path
}
