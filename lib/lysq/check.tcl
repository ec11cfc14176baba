namespace eval lysq::check {
    namespace export fail number positive nonnegative below whole

    proc fail {message} {
        return -code error -errorcode {LYSQ INPUT} $message
    }

    proc number {where name value} {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$where: $name is '$value', not a number"
        }
        return $value
    }

    proc positive {where name value} {
        number $where $name $value
        if {$value <= 0} {
            fail "$where: $name must be above zero, not $value"
        }
        return $value
    }

    proc nonnegative {where name value} {
        number $where $name $value
        if {$value < 0} {
            fail "$where: $name must not be negative, not $value"
        }
        return $value
    }

    proc below {where name value limit} {
        number $where $name $value
        if {$value >= $limit} {
            fail "$where: $name must be below $limit, not $value"
        }
        return $value
    }

    proc whole {where name value} {
        number $where $name $value
        if {$value != round($value)} {
            fail "$where: $name must be a whole number, not $value"
        }
        return [expr {int(round($value))}]
    }
}
