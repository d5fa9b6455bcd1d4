# complex numbers as {re im}

namespace eval complex {
    namespace export add sub mul div inverse magnitude squared
}

proc complex::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc complex::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc complex::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc complex::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc complex::inverse {a} {
    return [div {1.0 0.0} $a]
}

proc complex::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc complex::squared {a} {
    lassign $a re im
    return [expr {$re * $re + $im * $im}]
}
