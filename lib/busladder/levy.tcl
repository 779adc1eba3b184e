package provide busladder::levy 0.1
package require busladder::matrix
package require busladder::knet

namespace eval ::busladder::levy {
    variable normal 1.0e9
    variable most_iterations 50
    variable settled 1e-9
    variable most_root_steps 500
    variable real_pole 1e-9
}

proc ::busladder::levy::fail {message} {
    return -code error -errorcode {BUSLADDER LEVY} "levy: $message"
}

# complex arithmetic on {re im}
proc ::busladder::levy::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::busladder::levy::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc ::busladder::levy::magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# polynomial with real coefficients, lowest power first, at complex s
proc ::busladder::levy::value {coefficients s} {
    set sum {0.0 0.0}
    for {set k [expr {[llength $coefficients] - 1}]} {$k >= 0} {incr k -1} {
        lassign [times $sum $s] re im
        set sum [list [expr {$re + [lindex $coefficients $k]}] $im]
    }
    return $sum
}

proc ::busladder::levy::derivative {coefficients} {
    set result {}
    for {set k 1} {$k < [llength $coefficients]} {incr k} {
        lappend result [expr {$k * [lindex $coefficients $k]}]
    }
    return $result
}

# roots of a real polynomial, lowest power first
# Weierstrass iteration from points on a circle of the Cauchy radius, then one Newton step each.
proc ::busladder::levy::roots {coefficients} {
    variable most_root_steps
    foreach c $coefficients {
        if {![string is double -strict $c] || $c != $c || abs($c) == Inf} {
            fail "the polynomial holds '$c', not a finite number"
        }
    }
    set degree [expr {[llength $coefficients] - 1}]
    set lead [lindex $coefficients end]
    if {$degree < 1 || !(abs($lead) > 0.0)} {
        fail "no roots of a polynomial of degree $degree with leading coefficient $lead"
    }
    set monic [lmap c $coefficients {expr {double($c) / $lead}}]
    set radius 1.0
    foreach c [lrange $monic 0 end-1] {
        set radius [expr {max($radius, 1.0 + abs($c))}]
    }
    set guesses {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2.0 * acos(-1.0) * $k / $degree + 0.4}]
        lappend guesses [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }

    set steps 0
    while 1 {
        incr steps
        if {$steps > $most_root_steps} {
            fail "the roots did not settle in $most_root_steps steps"
        }
        set moved 0.0
        for {set i 0} {$i < $degree} {incr i} {
            set z [lindex $guesses $i]
            set product {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $i} continue
                lassign $z zr zi
                lassign [lindex $guesses $j] gr gi
                set product [times $product [list [expr {$zr - $gr}] [expr {$zi - $gi}]]]
            }
            if {[magnitude $product] == 0.0} {
                fail "two root estimates met"
            }
            lassign [over [value $monic $z] $product] dr di
            lassign $z zr zi
            set next [list [expr {$zr - $dr}] [expr {$zi - $di}]]
            lset guesses $i $next
            set moved [expr {max($moved, hypot($dr, $di) / max([magnitude $next], 1e-300))}]
        }
        if {$moved < 1e-12} break
    }

    set slope [derivative $monic]
    set result {}
    foreach z $guesses {
        set step [over [value $monic $z] [value $slope $z]]
        lassign $z zr zi
        lassign $step dr di
        if {[magnitude [value $slope $z]] > 0.0} {
            set z [list [expr {$zr - $dr}] [expr {$zi - $di}]]
        }
        lappend result $z
    }
    return [lsort -real -index 0 [lsort -real -index 1 $result]]
}

# (j x)^k
proc ::busladder::levy::power {x k} {
    set magnitude [expr {double($x) ** $k}]
    switch -- [expr {$k % 4}] {
        0 {return [list $magnitude 0.0]}
        1 {return [list 0.0 $magnitude]}
        2 {return [list [expr {-$magnitude}] 0.0]}
        3 {return [list 0.0 [expr {-$magnitude}]]}
    }
}

# responses as impedance samples
proc ::busladder::levy::samples {responses} {
    if {![llength $responses]} {
        fail "no response to fit"
    }
    set all {}
    foreach response $responses {
        set points {}
        foreach point $response {
            if {[llength $point] != 3} {
                fail "a point is not {frequency R L}: $point"
            }
            foreach entry $point {
                if {![string is double -strict $entry] || $entry != $entry || abs($entry) == Inf} {
                    fail "a point holds '$entry', not a finite number"
                }
            }
            lassign $point frequency r l
            if {!($frequency > 0.0)} {
                fail "frequency $frequency is not positive"
            }
            set z [list [expr {double($r)}] [expr {2.0 * acos(-1.0) * $frequency * $l}]]
            if {[magnitude $z] == 0.0} {
                fail "the impedance is zero at $frequency Hz"
            }
            lappend points [list $frequency $z]
        }
        lappend all $points
    }
    return $all
}

# common-pole rational fit
# each response is z(s) = (A0 + A1 s + ... + A(n+1) s^(n+1)) / (1 + B1 s + ... + Bn s^n) with s normalised
# to the normalising frequency, and every response shares the B. Each Sanathanan-Koerner step weights a
# point by 1 / |z D|, where D is the last step's denominator, so that the residual is a relative error of z.
proc ::busladder::levy::fit {responses poles} {
    variable normal
    variable most_iterations
    variable settled
    if {![string is integer -strict $poles] || $poles < 1} {
        fail "the number of poles must be a positive integer, not '$poles'"
    }
    set sets [samples $responses]
    set count [llength $sets]
    set order [expr {$poles + 1}]
    set width [expr {$count * ($order + 1) + $poles}]
    set rows 0
    foreach points $sets {
        incr rows [expr {2 * [llength $points]}]
    }
    if {$rows < $width} {
        fail "$rows equations for $width unknowns"
    }

    set denominator [concat 1.0 [lrepeat $poles 0.0]]
    set previous {}
    set iteration 0
    while 1 {
        incr iteration
        if {$iteration > $most_iterations} {
            fail "the poles did not settle to $settled in $most_iterations iterations"
        }
        set matrix {}
        set vector {}
        set r 0
        foreach points $sets {
            set offset [expr {$r * ($order + 1)}]
            foreach point $points {
                lassign $point frequency z
                set x [expr {$frequency / $normal}]
                set weight [expr {1.0 / ([magnitude $z] * [magnitude [value $denominator [list 0.0 $x]]])}]
                set real [lrepeat $width 0.0]
                set imaginary [lrepeat $width 0.0]
                for {set k 0} {$k <= $order} {incr k} {
                    lassign [power $x $k] power_re power_im
                    lset real [expr {$offset + $k}] [expr {$weight * $power_re}]
                    lset imaginary [expr {$offset + $k}] [expr {$weight * $power_im}]
                }
                for {set k 1} {$k <= $poles} {incr k} {
                    lassign [times $z [power $x $k]] zr zi
                    lset real [expr {$width - $poles + $k - 1}] [expr {-$weight * $zr}]
                    lset imaginary [expr {$width - $poles + $k - 1}] [expr {-$weight * $zi}]
                }
                lappend matrix $real $imaginary
                lassign $z zr zi
                lappend vector [expr {$weight * $zr}] [expr {$weight * $zi}]
            }
            incr r
        }
        if {[catch {::busladder::matrix::least_squares $matrix $vector} solution options]} {
            if {[dict get $options -errorcode] ne {BUSLADDER MATRIX}} {
                return -options $options $solution
            }
            fail "$poles poles, iteration $iteration: [string map {{matrix: } {}} $solution]"
        }

        set numerators {}
        for {set r 0} {$r < $count} {incr r} {
            lappend numerators [lrange $solution [expr {$r * ($order + 1)}] [expr {$r * ($order + 1) + $order}]]
        }
        set denominator [concat 1.0 [lrange $solution end-[expr {$poles - 1}] end]]
        set found [roots $denominator]
        if {[llength $previous]} {
            set moved 0.0
            foreach p $found q $previous {
                lassign $p re im
                lassign $q old_re old_im
                set moved [expr {max($moved, hypot($re - $old_re, $im - $old_im) / [magnitude $p])}]
            }
            if {$moved < $settled} break
        }
        set previous $found
    }
    return [dict create poles $found numerators $numerators denominator $denominator \
        iterations $iteration normal $normal]
}

# fitted z(f) as {frequency R L}
proc ::busladder::levy::response {fit index frequencies} {
    set numerator [lindex [dict get $fit numerators] $index]
    set points {}
    foreach frequency $frequencies {
        set s [list 0.0 [expr {$frequency / [dict get $fit normal]}]]
        lassign [over [value $numerator $s] [value [dict get $fit denominator] $s]] re im
        lappend points [list $frequency $re [expr {$im / (2.0 * acos(-1.0) * $frequency)}]]
    }
    return $points
}

# partial fractions in SI units
# z(s) = R0 + s L0 - s^2 sum(r_i / (s - p_i)) with p_i in 1/s and r_i in henry, from the fitted
# z = q1 s + q0 + sum(k_i / (s - p_i)), since s^2 / (s - p) = s + p + p^2 / (s - p).
proc ::busladder::levy::expand {fit} {
    variable real_pole
    set omega [expr {2.0 * acos(-1.0) * [dict get $fit normal]}]
    set denominator [dict get $fit denominator]
    set slope [derivative $denominator]
    set poles {}
    foreach pole [dict get $fit poles] {
        lassign $pole re im
        if {abs($im) > $real_pole * [magnitude $pole]} {
            fail "pole [format {%.6g%+.6gj} $re $im] of the normalised fit is complex, and no loop has it"
        }
        if {!($re < 0.0)} {
            fail "pole [format %.6g $re] of the normalised fit is not in the left half plane"
        }
        lappend poles $re
    }
    set expansions {}
    foreach numerator [dict get $fit numerators] {
        set lead [expr {[lindex $numerator end] / [lindex $denominator end]}]
        set residues {}
        set sum_r 0.0
        foreach p $poles {
            set k [expr {[lindex [value $numerator [list $p 0.0]] 0] / [lindex [value $slope [list $p 0.0]] 0]}]
            set r [expr {-$k / ($p * $p * $omega)}]
            lappend residues $r
            set sum_r [expr {$sum_r + $r}]
        }
        lappend expansions [dict create r0 [expr {double([lindex $numerator 0])}] \
            l0 [expr {$lead / $omega + $sum_r}] residues $residues]
    }
    return [dict create poles [lmap p $poles {expr {$p * $omega}}] responses $expansions]
}

# loops of a common-pole fit
# responses are the selfs of the conductors in order, then the mutual of each pair a < b in order. The
# mutuals of the first conductor to the loops are taken positive, the size of every other mutual comes from
# its conductor's self and its sign from that conductor's mutual impedance with the first. The largest
# difference between a fitted mutual residue and the product of the loop mutuals it implies is kept as the
# mismatch, over the self residues' geometric mean.
proc ::busladder::levy::loops {expansion conductors loop_inductance} {
    if {![string is double -strict $loop_inductance] || !($loop_inductance > 0.0) || $loop_inductance == Inf} {
        fail "the chosen loop inductance '$loop_inductance' is not a positive number"
    }
    if {![string is integer -strict $conductors] || $conductors < 1} {
        fail "the conductor count '$conductors' is not a positive integer"
    }
    set responses [dict get $expansion responses]
    set pairs {}
    for {set a 0} {$a < $conductors} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $conductors} {incr b} {
            lappend pairs [list $a $b]
        }
    }
    set expected [expr {$conductors + [llength $pairs]}]
    if {[llength $responses] != $expected} {
        fail "[llength $responses] responses for $conductors conductors, not $expected"
    }
    set poles [dict get $expansion poles]

    # conductors
    set coupling {}
    set resistances {}
    set residues {}
    for {set a 0} {$a < $conductors} {incr a} {
        lappend coupling [lrepeat $conductors 0.0]
    }
    for {set a 0} {$a < $conductors} {incr a} {
        set self [lindex $responses $a]
        lappend resistances [dict get $self r0]
        lset coupling $a $a [dict get $self l0]
    }
    set k $conductors
    foreach pair $pairs {
        lassign $pair a b
        set mutual [dict get [lindex $responses $k] l0]
        lset coupling $a $b $mutual
        lset coupling $b $a $mutual
        dict set residues $a,$b [dict get [lindex $responses $k] residues]
        incr k
    }

    # loops
    set loops {}
    set mismatch 0.0
    set i 0
    foreach p $poles {
        set mutuals {}
        for {set a 0} {$a < $conductors} {incr a} {
            set r [lindex [dict get [lindex $responses $a] residues] $i]
            if {!($r > 0.0)} {
                fail "loop [expr {$i + 1}] takes a residue of [format %.6g $r] H from conductor [expr {$a + 1}], so its mutual is not real"
            }
            set m [expr {sqrt($r * $loop_inductance)}]
            if {$a > 0 && [lindex [dict get $residues 0,$a] $i] < 0.0} {
                set m [expr {-$m}]
            }
            lappend mutuals $m
        }
        foreach pair $pairs {
            lassign $pair a b
            set implied [expr {[lindex $mutuals $a] * [lindex $mutuals $b] / $loop_inductance}]
            set scale [expr {abs($implied)}]
            set mismatch [expr {max($mismatch, abs([lindex [dict get $residues $a,$b] $i] - $implied) / $scale)}]
        }
        lappend loops [dict create r [expr {-$p * $loop_inductance}] l $loop_inductance mutuals $mutuals]
        incr i
    }
    return [dict create resistances $resistances coupling $coupling mismatch $mismatch \
        loops [lsort -decreasing -command compare_loops $loops]]
}

proc ::busladder::levy::compare_loops {a b} {
    return [expr {[dict get $a r] < [dict get $b r] ? -1 : [dict get $a r] > [dict get $b r] ? 1 : 0}]
}

proc ::busladder::levy::positive {value} {
    return [expr {[string is double -strict $value] && $value > 0.0 && $value != Inf}]
}

# inductance matrix, conductors then loops
proc ::busladder::levy::inductances {model} {
    set coupling [dict get $model coupling]
    set loops [dict get $model loops]
    set conductors [llength $coupling]
    set size [expr {$conductors + [llength $loops]}]
    set rows {}
    for {set a 0} {$a < $size} {incr a} {
        lappend rows [lrepeat $size 0.0]
    }
    for {set a 0} {$a < $conductors} {incr a} {
        for {set b 0} {$b < $conductors} {incr b} {
            lset rows $a $b [lindex $coupling $a $b]
        }
    }
    set i $conductors
    foreach loop $loops {
        lset rows $i $i [dict get $loop l]
        set a 0
        foreach m [dict get $loop mutuals] {
            lset rows $a $i $m
            lset rows $i $a $m
            incr a
        }
        incr i
    }
    return $rows
}

# passivity: positive R and L, and the whole inductance matrix positive definite
proc ::busladder::levy::passive {model {what "loop model"}} {
    foreach r [dict get $model resistances] {
        if {![positive $r]} {
            fail "$what: a conductor resistance is '$r'"
        }
    }
    foreach loop [dict get $model loops] {
        if {![positive [dict get $loop r]] || ![positive [dict get $loop l]]} {
            fail "$what: a loop has R '[dict get $loop r]' and L '[dict get $loop l]'"
        }
    }
    lassign [::busladder::matrix::cholesky [inductances $model] "inductance matrix of the $what"] factor pivot
    return $pivot
}

# R, L and K subcircuit of a loop model, per metre
# conductor a runs from port a to port conductors + a, and every loop closes on the last port.
proc ::busladder::levy::subckt {name model ports {comments {}}} {
    set conductors [llength [dict get $model coupling]]
    if {[llength $ports] != 2 * $conductors + 1} {
        fail "$name: [llength $ports] ports for $conductors conductors"
    }
    set ground [lindex $ports end]
    set resistors {}
    set inductors {}
    for {set a 0} {$a < $conductors} {incr a} {
        set number [expr {$a + 1}]
        lappend resistors [list c$number [lindex $ports $a] n$number [lindex [dict get $model resistances] $a]]
        lappend inductors [list c$number n$number [lindex $ports [expr {$conductors + $a}]]]
    }
    set i 1
    foreach loop [dict get $model loops] {
        lappend resistors [list s$i $ground q$i [dict get $loop r]]
        lappend inductors [list s$i q$i $ground]
        incr i
    }
    return [::busladder::knet::subckt $name $ports $resistors $inductors [inductances $model] $comments]
}

# z(f) of a loop model as {frequency R L}, conductor a driven alone and conductor b's voltage read
proc ::busladder::levy::evaluate {model a b frequencies} {
    set coupling [dict get $model coupling]
    set points {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * acos(-1.0) * $frequency}]
        set z [list [expr {$a == $b ? [lindex [dict get $model resistances] $a] : 0.0}] \
            [expr {$omega * [lindex $coupling $a $b]}]]
        foreach loop [dict get $model loops] {
            set product [expr {[lindex [dict get $loop mutuals] $a] * [lindex [dict get $loop mutuals] $b]}]
            set term [over [list [expr {$omega * $omega * $product}] 0.0] [list [dict get $loop r] [expr {$omega * [dict get $loop l]}]]]
            set z [list [expr {[lindex $z 0] + [lindex $term 0]}] [expr {[lindex $z 1] + [lindex $term 1]}]]
        }
        lappend points [list $frequency [lindex $z 0] [expr {[lindex $z 1] / $omega}]]
    }
    return $points
}
