namespace eval search {}

# Steps of a log bisection that leave an interval of at most resolution
# (a ratio, 1.01 for 1 %) between low and high
proc search::steps {low high resolution} {
    expr {max(0, int(ceil(log(log(double($high) / $low) / log($resolution)) / log(2))))}
}

# Bisection in log of a value with a fixed count of steps. The test is a
# command prefix called with a value, returning 1 where it passes and 0 where
# it fails, and passing below a single boundary. The result is the highest
# value that passed and whether it is a lower bound, because the high end of
# the bracket passed too.
proc search::bisect {low high steps test} {
    foreach name {low high} {
        set value [set $name]
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            return -code error "$name end must be a positive number, got \"$value\""
        }
    }
    if {!($low < $high)} {
        return -code error "low end $low is not below high end $high"
    }
    if {![string is integer -strict $steps] || $steps < 0} {
        return -code error "steps must be a whole number, got \"$steps\""
    }

    # BRACKET
    if {![verdict $test $low]} {
        return -code error -errorcode {SEARCH LOW} "the low end $low of the bracket fails"
    }
    if {[verdict $test $high]} {
        return [dict create value $high bound lower low $high high $high]
    }

    # STEPS
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {sqrt(double($low) * $high)}]
        if {[verdict $test $middle]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create value $low bound exact low $low high $high]
}

proc search::verdict {test value} {
    set result [{*}$test $value]
    if {$result ni {0 1}} {
        return -code error "test at $value returned \"$result\", not 0 or 1"
    }
    return $result
}
