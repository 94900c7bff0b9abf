package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases spec]

proc spec_error {name} {
    set path [file join $::cases $name.spec]
    if {[catch {::pirefsizer::spec::read $path} message]} {
        return $message
    }
    return "read without error"
}

# VALID FILES
test spec-1.1 {the default spec reads} -body {
    set spec [::pirefsizer::spec::read [file join $cases valid.spec]]
    list [dict get $spec block] [dict get $spec vdd] [dict get $spec emitter_ratio]
} -result {vref {1.8 3.3} 2}

test spec-1.2 {every upper limit itself is accepted} -body {
    dict get [::pirefsizer::spec::read [file join $cases edges_high.spec]] trim_bits
} -result 8

test spec-1.3 {every lower limit itself is accepted} -body {
    dict get [::pirefsizer::spec::read [file join $cases edges_low.spec]] current_max
} -result 10e-9

test spec-1.4 {the project's own spec reads} -body {
    dict get [::pirefsizer::spec::read [file join [file dirname [file dirname $cases]] .. specs vref.spec]] kit
} -result sky130A

# JUST PAST EACH LIMIT
foreach {name key} {
    current_low          current_max
    current_high         current_max
    current_text         current_max
    vdd_low              vdd
    vdd_high             vdd
    vdd_reversed         vdd
    vdd_single           vdd
    temperature_low      temperature
    temperature_high     temperature
    temperature_reversed temperature
    trim_low             trim_bits
    trim_high            trim_bits
    trim_fraction        trim_bits
    ratio_low            emitter_ratio
    ratio_high           emitter_ratio
    ratio_fraction       emitter_ratio
    kit_missing          kit
    block_name           block
    key_missing          trim_bits
    key_unknown          emitter_area
    key_twice            trim_bits
    current_nan          current_max
    current_nan_upper    current_max
    current_infinite     current_max
    current_hex          current_max
    ratio_hex            emitter_ratio
    ratio_octal          emitter_ratio
    trim_hex             trim_bits
    vdd_nan              vdd
    temperature_nan      temperature
} {
    test spec-2.$name "$name stops with one line naming $key" -body {
        set message [spec_error $name]
        list [string match "*key $key*" $message] [llength [split $message \n]]
    } -result {1 1}
}

test spec-2.kit_message {the made-up kit is reported as not installed} -body {
    spec_error kit_missing
} -match glob -result {*'nokit' is not installed under*}

test spec-2.nan_message {NaN is not a number} -body {
    spec_error current_nan
} -match glob -result {*key current_max: 'nan' is not a decimal number}

test spec-2.hex_message {a hexadecimal integer is refused before any use} -body {
    spec_error ratio_hex
} -match glob -result {*key emitter_ratio: '0x2' is not a decimal integer}

test spec-2.ratio_message {K above e is refused with the core's reason} -body {
    spec_error ratio_high
} -match glob -result {*key emitter_ratio: 3 is not 2, since the core's sink takes (1 - K/e) of I2 out of Q1's emitter, so K must stay below e}

# BROKEN INPUT
test spec-3.1 {a garbled line stops the reader at that line} -body {
    spec_error garbled
} -match glob -result {*line 5: expected a key and one value}

test spec-3.2 {a missing file stops the reader} -body {
    spec_error no_such_file
} -match glob -result {*cannot read the file}

test spec-3.3 {no PDK_ROOT stops the reader at the kit} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    spec_error valid
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -match glob -result {*key kit: PDK_ROOT is not set*}

test spec-3.4 {an empty file is missing every key} -body {
    ::pirefsizer::spec::parse "" empty
} -returnCodes error -result {spec empty: key block is missing}

cleanupTests
