namespace eval kuntrim {}

# corner and value, first on ties
proc kuntrim::worst {values direction} {
    if {$direction ni {lowest highest}} {
        error "worst: direction must be lowest or highest, not '$direction'"
    }
    if {[catch {dict size $values} size] || $size == 0} {
        error "worst: no values"
    }
    set pick ""
    dict for {corner value} $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "worst: value '$value' of $corner is not a number"
        }
        if {$pick eq ""
                || ($direction eq "lowest" && $value < $best)
                || ($direction eq "highest" && $value > $best)} {
            set pick $corner
            set best $value
        }
    }
    return [list $pick $best]
}
