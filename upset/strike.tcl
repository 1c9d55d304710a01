namespace eval strike {
    # double exponential of the upset study
    variable rise 5e-12
    variable fall 50e-12
}

# Peak factor of I(t) = Q / (fall - rise) (exp(-t/fall) - exp(-t/rise))
proc strike::amplitude {charge} {
    variable rise
    variable fall
    if {![string is double -strict $charge] || $charge < 0} {
        return -code error "charge must be a number of at least 0, got \"$charge\""
    }
    expr {double($charge) / ($fall - $rise)}
}

# Current source that pulls net down (into ground) or up (from the supply
# node). ngspice's exp source with its second delay equal to the first is
# the double exponential exactly: the rise and the fall start together.
# Amplitude and time may be numbers or {parameter} expressions.
proc strike::element {name net direction amplitude time supply} {
    variable rise
    variable fall
    switch -- $direction {
        down {set nodes [list $net 0]}
        up {set nodes [list $supply $net]}
        default {return -code error "direction must be up or down, got \"$direction\""}
    }
    format "i%s %s %s exp(0 %s %s %.12g %s %.12g)" $name {*}$nodes $amplitude $time $rise $time $fall
}

# Values of the exp source for ngspice's alter command, which changes a
# strike between runs of one deck without a reset
proc strike::values {amplitude time} {
    variable rise
    variable fall
    format "\[ 0 %.12g %.12g %.12g %.12g %.12g \]" $amplitude $time $rise $time $fall
}

# A net above half the supply is pulled down, any other up.
proc strike::direction {level vdd} {
    expr {$level > $vdd / 2.0 ? "down" : "up"}
}
