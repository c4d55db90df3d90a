namespace eval fixture {
    variable input_devices {
        XRN1 {d rx_nd1 g GATE s rx_ntail b IOVSS}
        XRN2 {d rx_nd2 g REF s rx_ntail b IOVSS}
        XRP1 {d rx_pd1 g GATE s rx_ptail b rx_ptail}
        XRP2 {d rx_pd2 g REF s rx_ptail b rx_ptail}
    }
}

# VDD33 CLAMP STAND-IN
# Kit devices drawn in the deck, which the protection study and the tests ask
# for with the chain's --clamp WIDTH. An rhigh and cap_cmim trigger of about
# 1 us, one sg13_hv inverter, and the clamp FET in fingers of 50 um (10,000 um
# by default).
proc fixture::clamp_hv {vdd33 iovss {width 10000}} {
    set fingers [expr {int(round($width / 50.0))}]
    if {$fingers < 1} {error "fixture: clamp width $width um is under one finger"}
    set driver [expr {int(round($width / 5.0))}]
    return [join [list \
        "* VDD33 CLAMP STAND-IN" \
        "XCLR $vdd33 clamp_rc $iovss rhigh w=1e-6 l=160e-6" \
        "XCLC clamp_rc $iovss cap_cmim w=58e-6 l=58e-6" \
        "XCLP clamp_gate clamp_rc $vdd33 $vdd33 sg13_hv_pmos w=${driver}e-6 l=0.45e-6 ng=[expr {max(1, $driver / 50)}]" \
        "XCLN clamp_gate clamp_rc $iovss $iovss sg13_hv_nmos w=[expr {$driver / 4}]e-6 l=0.45e-6 ng=[expr {max(1, $driver / 200)}]" \
        "XCLM $vdd33 clamp_gate $iovss $iovss sg13_hv_nmos w=[expr {$fingers * 50}]e-6 l=0.45e-6 ng=$fingers"] \n]
}

# RECEIVER INPUT PAIR
# The planned complementary input stage: an NMOS pair with PMOS loads and a
# PMOS pair whose bulks are tied to its tail, with NMOS loads. ref stands for
# the other input. Unpowered, each bias node sits on its rail through a
# diode-connected mirror device; powered, 200 uA feeds each mirror.
proc fixture::rx_input {gate ref vdd33 iovss powered} {
    set lines [list "* RECEIVER INPUT PAIR" \
        "XRN1 rx_nd1 $gate rx_ntail $iovss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=2" \
        "XRN2 rx_nd2 $ref rx_ntail $iovss sg13_hv_nmos w=20e-6 l=0.45e-6 ng=2" \
        "XRNT rx_ntail rx_nbias $iovss $iovss sg13_hv_nmos w=10e-6 l=1e-6 ng=1" \
        "XRNB rx_nbias rx_nbias $iovss $iovss sg13_hv_nmos w=10e-6 l=1e-6 ng=1" \
        "XRNL1 rx_nd1 rx_nd1 $vdd33 $vdd33 sg13_hv_pmos w=20e-6 l=0.45e-6 ng=2" \
        "XRNL2 rx_nd2 rx_nd2 $vdd33 $vdd33 sg13_hv_pmos w=20e-6 l=0.45e-6 ng=2" \
        "XRP1 rx_pd1 $gate rx_ptail rx_ptail sg13_hv_pmos w=32e-6 l=0.45e-6 ng=4" \
        "XRP2 rx_pd2 $ref rx_ptail rx_ptail sg13_hv_pmos w=32e-6 l=0.45e-6 ng=4" \
        "XRPT rx_ptail rx_pbias $vdd33 $vdd33 sg13_hv_pmos w=30e-6 l=1e-6 ng=2" \
        "XRPB rx_pbias rx_pbias $vdd33 $vdd33 sg13_hv_pmos w=30e-6 l=1e-6 ng=2" \
        "XRPL1 rx_pd1 rx_pd1 $iovss $iovss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1" \
        "XRPL2 rx_pd2 rx_pd2 $iovss $iovss sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1"]
    if {$powered} {
        lappend lines "IRNB $vdd33 rx_nbias 200e-6" "IRPB rx_pbias $iovss 200e-6"
    }
    return [join $lines \n]
}

# Node pairs across the oxide of every input device, with the fixture's
# GATE, REF and IOVSS placeholders replaced by the deck's nets.
proc fixture::oxide_pairs {gate ref iovss} {
    variable input_devices
    set pairs {}
    foreach {device terminals} $input_devices {
        set nets [string map [list GATE $gate REF $ref IOVSS $iovss] $terminals]
        foreach terminal {d s b} {
            lappend pairs $device$terminal [dict get $nets g] [dict get $nets $terminal]
        }
    }
    return $pairs
}
