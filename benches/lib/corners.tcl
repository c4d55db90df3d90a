# Model headers for runs outside signoff (tests and the protection study), in
# the form that signoff hands a command bench: the kit's corner sections and
# the temperature of each sign-off corner.
namespace eval corners {
    variable corners {
        tt {vdd33 3.3 temp 25 sections {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ cornerDIO.lib dio_tt}}
        ss {vdd33 3.0 temp 125 sections {cornerMOSlv.lib mos_ss cornerMOShv.lib mos_ss cornerRES.lib res_wcs cornerCAP.lib cap_wcs cornerDIO.lib dio_ss}}
    }
}

proc corners::get {corner key} {
    variable corners
    if {![dict exists $corners $corner]} {error "corners: unknown corner '$corner'"}
    return [dict get $corners $corner $key]
}

proc corners::header {path corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set sections [get $corner sections]
    set channel [open $path w]
    foreach {file section} $sections {
        puts $channel ".lib [file join $models $file] $section"
    }
    puts $channel ".temp [get $corner temp]"
    close $channel
    return $path
}
