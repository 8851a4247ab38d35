namespace eval ::lustersizer::decimal {}

# expr reads 060 as octal 48 and refuses 08, so every number goes through scan
proc ::lustersizer::decimal::real {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]
            || [scan $text %f%n value used] != 2 || $used != [string length $text]} {
        return -code error -errorcode LUSTERSIZER "not a number: \"$text\""
    }
    if {[string match -nocase *inf* $value]} {
        return -code error -errorcode LUSTERSIZER "not a finite number: \"$text\""
    }
    return $value
}

proc ::lustersizer::decimal::integer {text} {
    if {![regexp {^([+-]?)0*([0-9]{1,15})$} $text -> sign digits]} {
        return -code error -errorcode LUSTERSIZER "not a whole number: \"$text\""
    }
    return [scan $sign$digits %d]
}
